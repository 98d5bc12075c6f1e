/* made-up two-state xor for the case analysis tests, with invented table values that all differ */
library (case_analysis_xor) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1, pf);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  default_operating_conditions : "case_analysis_typ";
  operating_conditions ("case_analysis_typ") {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  voltage_map ("VDD", 1.2);
  voltage_map ("VSS", 0);
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2");
    index_2 ("1, 2");
  }
  cell ("sg13g2_xor2_1") {
    area : 14.5152;
    pg_pin ("VDD") {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin ("VSS") {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    pin ("A") {
      direction : input;
      capacitance : 0.0031;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin ("B") {
      direction : input;
      capacitance : 0.0027;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin ("X") {
      direction : output;
      function : "(A&!B) | (!A&B)";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!B";
        sdf_cond : "B == 1'b0";
        cell_rise (delay_2x2) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.0412, 0.0634", \
                  "0.0856, 0.1078");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.0451, 0.0673", \
                  "0.0895, 0.1117");
        }
        rise_transition (delay_2x2) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.0213, 0.0435", \
                  "0.0657, 0.0879");
        }
        fall_transition (delay_2x2) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.0192, 0.0314", \
                  "0.0536, 0.0758");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "B";
        sdf_cond : "B == 1'b1";
        cell_rise (delay_2x2) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.0121, 0.0243", \
                  "0.0365, 0.0487");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.0139, 0.0261", \
                  "0.0383, 0.0505");
        }
        rise_transition (delay_2x2) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.0117, 0.0229", \
                  "0.0331, 0.0443");
        }
        fall_transition (delay_2x2) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.0108, 0.0226", \
                  "0.0344, 0.0462");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.0447, 0.0669", \
                  "0.0881, 0.1103");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.0486, 0.0708", \
                  "0.0921, 0.1143");
        }
        rise_transition (delay_2x2) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.0248, 0.0461", \
                  "0.0682, 0.0904");
        }
        fall_transition (delay_2x2) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.0227, 0.0349", \
                  "0.0571, 0.0793");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.0522, 0.0744", \
                  "0.0966, 0.1188");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.0563, 0.0785", \
                  "0.1007, 0.1229");
        }
        rise_transition (delay_2x2) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.0274, 0.0496", \
                  "0.0718, 0.0941");
        }
        fall_transition (delay_2x2) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.0255, 0.0377", \
                  "0.0599, 0.0821");
        }
      }
    }
  }
}
