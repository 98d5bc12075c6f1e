/* made-up library exercising the reader: comments,
   continuations, quoting and number forms */
library ("syntax_check") {
  delay_model : "table_lookup" ;
  revision : 80.00000000;
  comment : "a \"quoted\" word";
  define (my_note, cell, string);
  capacitive_load_unit (1.0, "pf");
  long_value : "first half \
second half";
  lu_table_template (grid_2x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2");
    index_2 ("1, 2, 3");
  }
  cell ("quoted_cell") {
    area : 1.2;
    pin ("Y") {
      direction : output;
      function : "!(A & B)";
      timing () {
        related_pin : "A";
        cell_rise (grid_2x3) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01, 1e-1");
          values ("1, 2, 3", \
                  "4, 5, -6.5e-3");
        }
      }
    }
  }
  cell (bare_cell) {
    area : 2; /* trailing comment */
    my_note : plain
  }
}
