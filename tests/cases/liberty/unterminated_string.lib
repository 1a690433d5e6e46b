/* The function's string is never closed. */
library (small) {
  time_unit : "1ns" ;
  lu_table_template (olhv_2x2) {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("0.1, 0.3") ;
    index_2 ("0.01, 0.02") ;
  }
  cell (BUF_X1) {
    area : 4 ;
    pin (A) {
      direction : input ;
      capacitance : 0.005 ;
    }
    pin (Y) {
      direction : output ;
      function : "A ;
      timing () {
        related_pin : "A" ;
        timing_sense : positive_unate ;
        timing_type : combinational ;
        cell_rise (olhv_2x2) {
          values ( \
          "0.11, 0.12", \
          "0.21, 0.22" ) ;
        }
        cell_fall (olhv_2x2) {
          values ( \
          "0.13, 0.14", \
          "0.23, 0.24" ) ;
        }
      }
    }
  }
}
