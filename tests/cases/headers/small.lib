/* made-up library head for header tests */
library (buoytrip_small) {
  delay_model : table_lookup;
  time_unit : "1ps";
  voltage_unit : "1V";
  capacitive_load_unit (1, ff);
  input_threshold_pct_rise : 50.0;
  input_threshold_pct_fall : 50.0;
  output_threshold_pct_rise : 45;
  output_threshold_pct_fall : 55;
  slew_lower_threshold_pct_rise : 10.0;
  slew_lower_threshold_pct_fall : 30;
  slew_upper_threshold_pct_rise : 90.0;
  slew_upper_threshold_pct_fall : 70;
  slew_derate_from_library : 0.6;
  nom_process : 1;
  nom_temperature : 40;
  nom_voltage : 1.1;
  default_operating_conditions : "small_typ";
  operating_conditions ("small_typ") {
    process : 1;
    temperature : 40;
    voltage : 1.1;
  }
  voltage_map (VDD, 1.1);
  voltage_map (VSS, 0);
  cell (small_inv) {
    area : 1.5;
    pin (A) { direction : input; }
  }
}
