rtl/cicla_pkg.sv
rtl/cicla_tdc_decode.sv
rtl/cicla_phase_detector.sv
rtl/cicla_gain_table.sv
rtl/cicla_loop_filter.sv
rtl/cicla_sigma_delta.sv
rtl/cicla_lock_detector.sv
rtl/cicla_ctrl.sv
