/* time_unit has no value. */
library (small) {
  time_unit : ;
}
