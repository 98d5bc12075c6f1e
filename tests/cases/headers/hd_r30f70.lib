/* Variant header of sky130_fd_sc_hd at tt_025C_1v80, written for the threshold extension.
   It holds the kit header's units, operating conditions and derate (1.0). The trip points move
   to 30 % rising and 70 % falling at outputs and 50 % rising and 45 % falling at inputs, and the
   slew thresholds to 10 % and 90 % rising and 30 % and 70 % falling, so that no trip point or
   slew threshold of it mirrors one of the hdll variant.
   python3 -m buoytrip characterize --variant r30f70 measures cells under it (cells/sky130_fd_sc_hd.toml). */
library (sky130_fd_sc_hd__tt_025C_1v80__variant_r30f70) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1.0000000000, pf);
  input_threshold_pct_rise : 50.000000000;
  input_threshold_pct_fall : 45.000000000;
  output_threshold_pct_rise : 30.000000000;
  output_threshold_pct_fall : 70.000000000;
  slew_lower_threshold_pct_rise : 10.000000000;
  slew_lower_threshold_pct_fall : 30.000000000;
  slew_upper_threshold_pct_rise : 90.00000000;
  slew_upper_threshold_pct_fall : 70.00000000;
  slew_derate_from_library : 1.0000000000;
  nom_process : 1.0000000000;
  nom_temperature : 25.000000000;
  nom_voltage : 1.8000000000;
  default_operating_conditions : "tt_025C_1v80";
  operating_conditions ("tt_025C_1v80") {
    process : 1.0000000000;
    temperature : 25.000000000;
    voltage : 1.8000000000;
  }
  voltage_map (VPWR, 1.8);
  voltage_map (VGND, 0);
  voltage_map (VPB, 1.8);
  voltage_map (VNB, 0);
}
