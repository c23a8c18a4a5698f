/* A test case of block/handsum.tcl, written by hand: cell t_one has two
   timing groups from A to Y, the smaller first; cell t_two has the same two,
   the greater first. Template swapped has the load as its first variable. */
library (two_arcs) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  lu_table_template (delay2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.3");
    index_2 ("0.01, 0.03");
  }
  lu_table_template (swapped) {
    variable_1 : total_output_net_capacitance;
    variable_2 : input_net_transition;
    index_1 ("0.01, 0.03");
    index_2 ("0.1, 0.3");
  }
  cell (t_one) {
    area : 1.0;
    pin (A) { direction : input; capacitance : 0.002; }
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        when : "B";
        cell_rise (delay2) { index_1 ("0.1, 0.3"); index_2 ("0.01, 0.03"); values ("1, 2", "3, 4"); }
        rise_transition (delay2) { index_1 ("0.1, 0.3"); index_2 ("0.01, 0.03"); values ("0.1, 0.2", "0.3, 0.4"); }
      }
      timing () {
        related_pin : "A";
        when : "!B";
        cell_rise (delay2) { index_1 ("0.1, 0.3"); index_2 ("0.01, 0.03"); values ("2, 3", "4, 5"); }
        rise_transition (delay2) { index_1 ("0.1, 0.3"); index_2 ("0.01, 0.03"); values ("0.5, 0.6", "0.7, 0.8"); }
      }
    }
  }
  cell (t_two) {
    area : 1.0;
    pin (A) { direction : input; capacitance : 0.002; }
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        when : "!B";
        cell_rise (delay2) { index_1 ("0.1, 0.3"); index_2 ("0.01, 0.03"); values ("2, 3", "4, 5"); }
        rise_transition (delay2) { index_1 ("0.1, 0.3"); index_2 ("0.01, 0.03"); values ("0.5, 0.6", "0.7, 0.8"); }
      }
      timing () {
        related_pin : "A";
        when : "B";
        cell_rise (delay2) { index_1 ("0.1, 0.3"); index_2 ("0.01, 0.03"); values ("1, 2", "3, 4"); }
        rise_transition (delay2) { index_1 ("0.1, 0.3"); index_2 ("0.01, 0.03"); values ("0.1, 0.2", "0.3, 0.4"); }
      }
    }
  }
  cell (t_swapped) {
    area : 1.0;
    pin (A) { direction : input; capacitance : 0.002; }
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        cell_rise (swapped) { index_1 ("0.01, 0.03"); index_2 ("0.1, 0.3"); values ("1, 2", "3, 4"); }
        rise_transition (swapped) { index_1 ("0.01, 0.03"); index_2 ("0.1, 0.3"); values ("0.1, 0.2", "0.3, 0.4"); }
      }
    }
  }
}
