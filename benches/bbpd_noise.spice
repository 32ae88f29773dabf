Turvane detector input noise: .noise of the StrongARM pair at the start of a decision

.param input_cm=1.575 fstart=1e3 fstop=1e12
.csparam fstart={fstart}
.csparam fstop={fstop}

Vdd vdd 0 {vdd}
Vss vss 0 0

* The clock is high and both StrongARM outputs are held at vdd, as they are when a decision starts, so
* the pair and the tail sit at their integrating bias. The held outputs take the pair's currents, and
* sense turns their difference into a voltage.
Vsample samp_clk vss {vdd}
Vinput_p div2_p vss dc {input_cm} ac 1
Vinput_n div2_n vss {input_cm}
Xbbpd div2_p div2_n samp_clk early vdd vss tvn_bbpd
Vhold_a xbbpd.out_a vdd 0
Vhold_b xbbpd.out_b vdd 0
Hsense sense vss Vhold_a 1
Hsense_b sense_b vss Vhold_b 1
Esense difference vss sense sense_b 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
noise v(difference) Vinput_p dec 10 $&fstart $&fstop
setplot noise1
wrdata noise.txt inoise_spectrum onoise_spectrum
quit
.endc
.end
