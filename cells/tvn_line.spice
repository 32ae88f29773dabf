* tvn_line: lumped model of the undrawn coplanar-strip line (ideal L, R and C, not a kit device)
* Decks must define .param line_q (the corner header does). The default below reads that global value,
* because a numeric subcircuit default would shadow the corner's value.
.subckt tvn_line t10_p t10_n t2_p t2_n params: line_q={line_q}

* per cell: 0.15 nH and 20 fF differential, R from line_q at 4 GHz, split between the strips
.param lside = 0.075n
.param rside = {2*3.14159265358979*4e9*0.15e-9/line_q/2}
.param ccell = 20f

* cell 1 (t0 is the short)
L1p t0 m1_p {lside}
R1p m1_p t1_p {rside}
L1n t0 m1_n {lside}
R1n m1_n t1_n {rside}
C1 t1_p t1_n {ccell}

* cell 2
L2p t1_p m2_p {lside}
R2p m2_p t2_p {rside}
L2n t1_n m2_n {lside}
R2n m2_n t2_n {rside}
C2 t2_p t2_n {ccell}

* cell 3
L3p t2_p m3_p {lside}
R3p m3_p t3_p {rside}
L3n t2_n m3_n {lside}
R3n m3_n t3_n {rside}
C3 t3_p t3_n {ccell}

* cell 4
L4p t3_p m4_p {lside}
R4p m4_p t4_p {rside}
L4n t3_n m4_n {lside}
R4n m4_n t4_n {rside}
C4 t4_p t4_n {ccell}

* cell 5
L5p t4_p m5_p {lside}
R5p m5_p t5_p {rside}
L5n t4_n m5_n {lside}
R5n m5_n t5_n {rside}
C5 t5_p t5_n {ccell}

* cell 6
L6p t5_p m6_p {lside}
R6p m6_p t6_p {rside}
L6n t5_n m6_n {lside}
R6n m6_n t6_n {rside}
C6 t6_p t6_n {ccell}

* cell 7
L7p t6_p m7_p {lside}
R7p m7_p t7_p {rside}
L7n t6_n m7_n {lside}
R7n m7_n t7_n {rside}
C7 t7_p t7_n {ccell}

* cell 8
L8p t7_p m8_p {lside}
R8p m8_p t8_p {rside}
L8n t7_n m8_n {lside}
R8n m8_n t8_n {rside}
C8 t8_p t8_n {ccell}

* cell 9
L9p t8_p m9_p {lside}
R9p m9_p t9_p {rside}
L9n t8_n m9_n {lside}
R9n m9_n t9_n {rside}
C9 t9_p t9_n {ccell}

* cell 10
L10p t9_p m10_p {lside}
R10p m10_p t10_p {rside}
L10n t9_n m10_n {lside}
R10n m10_n t10_n {rside}
C10 t10_p t10_n {ccell}

.ends tvn_line
