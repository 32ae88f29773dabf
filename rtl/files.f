rtl/tvn_sync.sv
rtl/tvn_reset_sync.sv
rtl/tvn_align.sv
rtl/tvn_track.sv
rtl/tvn_logic.sv
