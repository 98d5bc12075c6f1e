/* Variant header of sky130_fd_sc_hdll at tt_025C_1v80, written for the threshold extension.
   It holds the kit header's units, operating conditions, slew thresholds (20 % and 80 %) and
   derate (0.75). The trip points move to 70 % rising and 30 % falling at outputs and 40 % rising
   and 60 % falling at inputs.
   python3 -m buoytrip characterize --variant r70f30 measures cells under it (cells/sky130_fd_sc_hdll.toml). */
library (sky130_fd_sc_hdll__tt_025C_1v80__variant_r70f30) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1.0000000000, pf);
  input_threshold_pct_rise : 40.000000000;
  input_threshold_pct_fall : 60.000000000;
  output_threshold_pct_rise : 70.000000000;
  output_threshold_pct_fall : 30.000000000;
  slew_lower_threshold_pct_rise : 20.000000000;
  slew_lower_threshold_pct_fall : 20.000000000;
  slew_upper_threshold_pct_rise : 80.00000000;
  slew_upper_threshold_pct_fall : 80.00000000;
  slew_derate_from_library : 0.7500000000;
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
