/* A backslash in the middle of a line. */
library (small) {
  time_unit : "1ns" ; \ area : 1 ;
}
