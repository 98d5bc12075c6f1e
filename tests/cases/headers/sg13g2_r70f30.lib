/* Variant header of sg13g2_stdcell at typ_1p20V_25C, written for the threshold chain of the SDF fold.
   It holds the kit header's units, operating conditions, input trip points (50 %), slew thresholds
   (20 % and 80 %) and derate (1.0). The output trip points move to 70 % rising and 30 % falling, so a
   variant stage driving a kit stage reaches the load's trip point first and its net delay is negative.
   python3 -m buoytrip characterize --variant r70f30 measures cells under it (cells/sg13g2_stdcell.toml). */
library (sg13g2_stdcell_typ_1p20V_25C__variant_r70f30) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1,pf);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 70;
  output_threshold_pct_fall : 30;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  operating_conditions (sg13g2_stdcell_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : sg13g2_stdcell_typ_1p20V_25C;
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
}
