rtl/tvn_pkg.sv
rtl/tvn_sync.sv
rtl/tvn_toggle_sync.sv
rtl/tvn_reset_sync.sv
rtl/tvn_reference.sv
rtl/tvn_monitor.sv
rtl/tvn_align.sv
rtl/tvn_track.sv
rtl/tvn_control.sv
rtl/tvn_regs.sv
rtl/tvn_logic.sv
