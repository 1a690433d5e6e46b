/* An attribute set with "=". */
library (small) {
  time_unit = "1ns" ;
}
