model/tvn_bias_model.sv
model/tvn_refbuf_model.sv
model/tvn_samptrim_model.sv
model/tvn_inj_model.sv
model/tvn_core_model.sv
model/tvn_line_model.sv
model/tvn_bank_coarse_model.sv
model/tvn_bank_fine_model.sv
model/tvn_div2cml_model.sv
model/tvn_tspc2_model.sv
model/tvn_retime_model.sv
model/tvn_bbpd_model.sv
model/tvn_outbuf_model.sv
model/tvn_ilcm_model.sv
model/tvn_ilcm_model_tb.sv
