* Ideal fine bank for the bank bench's step test: each bit's units as one fixed capacitor, put
* across the tank by an ideal switch on its code line (a B source, since ngspice's own switch keeps
* its first state in an AC analysis)
.param vdd=1.8
.param step0=10f step1=10f step2=10f step3=10f step4=10f step5=10f

.subckt tvn_bank_fine tp tn fine5 fine4 fine3 fine2 fine1 fine0 vdd vss
Cfixed tp tn 1500f
Rloss tp tn 20k
Xbit0 tp tn fine0 vss ideal_bit units=1 step={step0}
Xbit1 tp tn fine1 vss ideal_bit units=2 step={step1}
Xbit2 tp tn fine2 vss ideal_bit units=4 step={step2}
Xbit3 tp tn fine3 vss ideal_bit units=8 step={step3}
Xbit4 tp tn fine4 vss ideal_bit units=16 step={step4}
Xbit5 tp tn fine5 vss ideal_bit units=32 step={step5}
.ends

.subckt ideal_bit tp tn code vss units=1 step=10f
Cbit tp plate {units * step}
* 1 mohm on and 1 Tohm off, from the code line's level at the operating point
Bswitch plate tn I = v(plate, tn) * (v(code, vss) > 0.9 ? 1e3 : 1e-12)
Rhold plate vss 1g
.ends
