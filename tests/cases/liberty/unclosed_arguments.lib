/* voltage_map lacks its closing parenthesis. */
library (small) {
  voltage_map (VDD, 3.3 ;
}
