library (small) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1, pf);
  voltage_map ("VDD", 1.2);
  voltage_map ("VSS", 0);
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3");
    index_2 ("1, 2, 3");
  }
  cell ("small_inv") {
    area : 1;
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
      capacitance : 0.002;
    }
    pin ("Y") {
      direction : output;
      function : "(!A)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.001, 0.01, 0.1");
          values ("0.1, 0.101, 0.102", \
                  "0.11, 0.1123456, 0.112", \
                  "0.12, 0.121, 0.122");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.001, 0.01, 0.1");
          values ("0.13, 0.131, 0.132", \
                  "0.14, 0.141, 0.142", \
                  "0.15, 0.151, 0.152");
        }
        rise_transition (delay_3x3) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.001, 0.01, 0.1");
          values ("0.16, 0.161, 0.162", \
                  "0.17, 0.171, 0.172", \
                  "0.18, 0.181, 0.182");
        }
        fall_transition (delay_3x3) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.001, 0.01, 0.1");
          values ("0.19, 0.191, 0.192", \
                  "0.2, 0.201, 0.202", \
                  "0.21, 0.211, 0.212");
        }
      }
    }
  }
  cell ("small_nand2") {
    area : 1;
    pg_pin ("VDD") {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin ("VSS") {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    pin ("B") {
      direction : input;
      capacitance : 0.002;
    }
    pin ("A") {
      direction : input;
      capacitance : 0.002;
    }
    pin ("Y") {
      direction : output;
      function : "!(A&B)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.001, 0.01, 0.1");
          values ("0.22, 0.221, 0.222", \
                  "0.23, 0.231, 0.232", \
                  "0.24, 0.241, 0.242");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.001, 0.01, 0.1");
          values ("0.25, 0.251, 0.252", \
                  "0.26, 0.261, 0.262", \
                  "0.27, 0.271, 0.272");
        }
        rise_transition (delay_3x3) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.001, 0.01, 0.1");
          values ("0.28, 0.281, 0.282", \
                  "0.29, 0.291, 0.292", \
                  "0.3, 0.301, 0.302");
        }
        fall_transition (delay_3x3) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.001, 0.01, 0.1");
          values ("0.31, 0.311, 0.312", \
                  "0.32, 0.321, 0.322", \
                  "0.33, 0.331, 0.332");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.001, 0.01, 0.1");
          values ("0.34, 0.341, 0.342", \
                  "0.35, 0.351, 0.352", \
                  "0.36, 0.361, 0.362");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.001, 0.01, 0.1");
          values ("0.37, 0.371, 0.372", \
                  "0.38, 0.381, 0.382", \
                  "0.39, 0.391, 0.392");
        }
        rise_transition (delay_3x3) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.001, 0.01, 0.1");
          values ("0.4, 0.401, 0.402", \
                  "0.41, 0.411, 0.412", \
                  "0.42, 0.421, 0.422");
        }
        fall_transition (delay_3x3) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.001, 0.01, 0.1");
          values ("0.43, 0.431, 0.432", \
                  "0.44, 0.441, 0.442", \
                  "0.45, 0.451, 0.452");
        }
      }
    }
  }
  cell ("small_xor2") {
    area : 1;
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
      capacitance : 0.002;
    }
    pin ("B") {
      direction : input;
      capacitance : 0.002;
    }
    pin ("X") {
      direction : output;
      function : "(A&!B) | (!A&B)";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!B";
        sdf_cond : "B == 1'b0";
        cell_rise (delay_3x3) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.001, 0.01, 0.1");
          values ("0.46, 0.461, 0.462", \
                  "0.47, 0.471, 0.472", \
                  "0.48, 0.481, 0.482");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.001, 0.01, 0.1");
          values ("0.49, 0.491, 0.492", \
                  "0.5, 0.501, 0.502", \
                  "0.51, 0.511, 0.512");
        }
        rise_transition (delay_3x3) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.001, 0.01, 0.1");
          values ("0.52, 0.521, 0.522", \
                  "0.53, 0.531, 0.532", \
                  "0.54, 0.541, 0.542");
        }
        fall_transition (delay_3x3) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.001, 0.01, 0.1");
          values ("0.55, 0.551, 0.552", \
                  "0.56, 0.561, 0.562", \
                  "0.57, 0.571, 0.572");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.001, 0.01, 0.1");
          values ("0.58, 0.581, 0.582", \
                  "0.59, 0.591, 0.592", \
                  "0.6, 0.601, 0.602");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.001, 0.01, 0.1");
          values ("0.61, 0.611, 0.612", \
                  "0.62, 0.621, 0.622", \
                  "0.63, 0.631, 0.632");
        }
        rise_transition (delay_3x3) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.001, 0.01, 0.1");
          values ("0.64, 0.641, 0.642", \
                  "0.65, 0.651, 0.652", \
                  "0.66, 0.661, 0.662");
        }
        fall_transition (delay_3x3) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.001, 0.01, 0.1");
          values ("0.67, 0.671, 0.672", \
                  "0.68, 0.681, 0.682", \
                  "0.69, 0.691, 0.692");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "B";
        sdf_cond : "B == 1'b1";
        cell_rise (delay_3x3) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.001, 0.01, 0.1");
          values ("0.7, 0.701, 0.702", \
                  "0.71, 0.711, 0.712", \
                  "0.72, 0.721, 0.722");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.001, 0.01, 0.1");
          values ("0.73, 0.731, 0.732", \
                  "0.74, 0.741, 0.742", \
                  "0.75, 0.751, 0.752");
        }
        rise_transition (delay_3x3) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.001, 0.01, 0.1");
          values ("0.76, 0.761, 0.762", \
                  "0.77, 0.771, 0.772", \
                  "0.78, 0.781, 0.782");
        }
        fall_transition (delay_3x3) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.001, 0.01, 0.1");
          values ("0.79, 0.791, 0.792", \
                  "0.8, 0.801, 0.802", \
                  "0.81, 0.811, 0.812");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.001, 0.01, 0.1");
          values ("0.82, 0.821, 0.822", \
                  "0.83, 0.831, 0.832", \
                  "0.84, 0.841, 0.842");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.001, 0.01, 0.1");
          values ("0.85, 0.851, 0.852", \
                  "0.86, 0.861, 0.862", \
                  "0.87, 0.871, 0.872");
        }
        rise_transition (delay_3x3) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.001, 0.01, 0.1");
          values ("0.88, 0.881, 0.882", \
                  "0.89, 0.891, 0.892", \
                  "0.9, 0.901, 0.902");
        }
        fall_transition (delay_3x3) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.001, 0.01, 0.1");
          values ("0.91, 0.911, 0.912", \
                  "0.92, 0.921, 0.922", \
                  "0.93, 0.931, 0.932");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!A";
        sdf_cond : "A == 1'b0";
        cell_rise (delay_3x3) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.001, 0.01, 0.1");
          values ("0.94, 0.941, 0.942", \
                  "0.95, 0.951, 0.952", \
                  "0.96, 0.961, 0.962");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.001, 0.01, 0.1");
          values ("0.97, 0.971, 0.972", \
                  "0.98, 0.981, 0.982", \
                  "0.99, 0.991, 0.992");
        }
        rise_transition (delay_3x3) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.001, 0.01, 0.1");
          values ("1, 1.001, 1.002", \
                  "1.01, 1.011, 1.012", \
                  "1.02, 1.021, 1.022");
        }
        fall_transition (delay_3x3) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.001, 0.01, 0.1");
          values ("1.03, 1.031, 1.032", \
                  "1.04, 1.041, 1.042", \
                  "1.05, 1.051, 1.052");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A";
        sdf_cond : "A == 1'b1";
        cell_rise (delay_3x3) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.001, 0.01, 0.1");
          values ("1.06, 1.061, 1.062", \
                  "1.07, 1.071, 1.072", \
                  "1.08, 1.081, 1.082");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.001, 0.01, 0.1");
          values ("1.09, 1.091, 1.092", \
                  "1.1, 1.101, 1.102", \
                  "1.11, 1.111, 1.112");
        }
        rise_transition (delay_3x3) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.001, 0.01, 0.1");
          values ("1.12, 1.121, 1.122", \
                  "1.13, 1.131, 1.132", \
                  "1.14, 1.141, 1.142");
        }
        fall_transition (delay_3x3) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.001, 0.01, 0.1");
          values ("1.15, 1.151, 1.152", \
                  "1.16, 1.161, 1.162", \
                  "1.17, 1.171, 1.172");
        }
      }
    }
  }
}
