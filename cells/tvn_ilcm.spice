* Turvane top level, included by the loop and power decks

.subckt tvn_ilcm vdd vss ref_in clk_out clk_log ref_buf early phase2 phase1 phase0
+ coarse4 coarse3 coarse2 coarse1 coarse0 fine5 fine4 fine3 fine2 fine1 fine0
+ trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 inj_en inj_boost sync_req

* supply ammeters, one a block group, read by the power bench
Vsupply_bias vdd vdd_bias 0
Vsupply_reference vdd vdd_reference 0
Vsupply_core vdd vdd_core 0
Vsupply_banks vdd vdd_banks 0
Vsupply_divider vdd vdd_divider 0
Vsupply_tspc vdd vdd_tspc 0
Vsupply_output vdd vdd_output 0

* bias
Xbias vdd_bias vss vbp vbn_cml tvn_bias

* reference path
Xrefbuf vdd_reference vss ref_in inj_en inj_boost inj_pulse inj_pulse_boost ref_buf tvn_refbuf
Xsamptrim vdd_reference vss ref_buf trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 samp_clk tvn_samptrim

* resonator
Xinj tank_p tank_n inj_pulse inj_pulse_boost vss tvn_inj
Xcore tank_p tank_n vdd_core vss vbp tvn_core
Xline tank_p tank_n t2_p t2_n tvn_line
Xcoarse tank_p tank_n coarse4 coarse3 coarse2 coarse1 coarse0 vdd_banks vss tvn_bank_coarse
Xfine t2_p t2_n fine5 fine4 fine3 fine2 fine1 fine0 vdd_banks vss tvn_bank_fine

* dividers
Xdiv2 tank_p tank_n div2_p div2_n div2 vdd_divider vss vbn_cml tvn_div2cml
Xdiv4 vdd_tspc vss div2 rst div4 tvn_tspc2
Xdiv8 vdd_tspc vss div4 rst div8 tvn_tspc2
Xdiv16 vdd_tspc vss div8 rst div16 tvn_tspc2_slow
Xdiv32 vdd_tspc vss div16 rst div32 tvn_tspc2_slow
Xdiv64 vdd_tspc vss div32 rst clk_log tvn_tspc2_slow
Xretime vdd_tspc vss ref_buf div2 div4 div8 div16 sync_req rst phase2 phase1 phase0 tvn_retime

* detector and output
Xbbpd div2_p div2_n samp_clk early vdd_reference vss tvn_bbpd
Xoutbuf tank_p tank_n clk_out vdd_output vss tvn_outbuf

* wire estimates between blocks
Cwire_ref_buf ref_buf vss 8f
Cwire_inj_pulse inj_pulse vss 4f
Cwire_inj_pulse_boost inj_pulse_boost vss 4f
Cwire_samp_clk samp_clk vss 3f
Cwire_div2_p div2_p vss 4f
Cwire_div2_n div2_n vss 4f
Cwire_div2 div2 vss 5f
Cwire_rst rst vss 8f
Cwire_clk_log clk_log vss 10f
Cwire_div4 div4 vss 5f
Cwire_div8 div8 vss 5f
Cwire_div16 div16 vss 5f
Cwire_div32 div32 vss 5f
Cwire_early early vss 6f
Cwire_phase2 phase2 vss 6f
Cwire_phase1 phase1 vss 6f
Cwire_phase0 phase0 vss 6f
Cwire_clk_out clk_out vss 5f
* the open-end tap runs past core, injection, banks, divider and buffer
Cwire_tank_p tank_p vss 15f
Cwire_tank_n tank_n vss 15f

* bias lines
Cwire_vbp vbp vss 10f
Cwire_vbn_cml vbn_cml vss 8f

* logic outputs
Cwire_inj_en inj_en vss 6f
Cwire_inj_boost inj_boost vss 6f
Cwire_sync_req sync_req vss 6f
Cwire_trim7 trim7 vss 6f
Cwire_trim6 trim6 vss 6f
Cwire_trim5 trim5 vss 6f
Cwire_trim4 trim4 vss 6f
Cwire_trim3 trim3 vss 6f
Cwire_trim2 trim2 vss 6f
Cwire_trim1 trim1 vss 6f
Cwire_trim0 trim0 vss 6f
* The code bits cross to the far side of each bank, so they carry the longest logic wires.
Cwire_coarse4 coarse4 vss 12f
Cwire_coarse3 coarse3 vss 12f
Cwire_coarse2 coarse2 vss 12f
Cwire_coarse1 coarse1 vss 12f
Cwire_coarse0 coarse0 vss 12f
Cwire_fine5 fine5 vss 12f
Cwire_fine4 fine4 vss 12f
Cwire_fine3 fine3 vss 12f
Cwire_fine2 fine2 vss 12f
Cwire_fine1 fine1 vss 12f
Cwire_fine0 fine0 vss 12f
.ends tvn_ilcm
