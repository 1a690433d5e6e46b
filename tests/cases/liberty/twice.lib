/* time_unit is given twice. */
library (small) {
  time_unit : "1ns" ;
  time_unit : "1ps" ;
}
