rtl/cicla_pkg.sv
rtl/cicla_tdc_decode.sv
rtl/cicla_phase_detector.sv
rtl/cicla_gain_table.sv
rtl/cicla_gain_index.sv
rtl/cicla_gain_calibration.sv
rtl/cicla_loop_filter.sv
rtl/cicla_sigma_delta.sv
rtl/cicla_lock_detector.sv
rtl/cicla_divider.sv
rtl/cicla_window.sv
rtl/cicla_registers.sv
rtl/cicla_sequencer.sv
rtl/cicla_ctrl.sv
