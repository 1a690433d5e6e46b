/* Layout that the writer never emits but Liberty allows: comments between tokens, continued
   strings and lines, tabs and several arguments. */
library(layout) /* name */ {
	comment : "first part, \
second part" ;
  voltage_map ( VDD , 3.3 ) ; voltage_map (VSS, 0) ;
  define_cell_area (pad_area, pad_slots) ;
  cell ( "AND2_X1" ) {
    area : /* um2 */ 5.5 ;
    pin (A) { direction : input ; }
    pin (Y) {
      direction : output ;
      function : "A & B" ;
      timing ( ) {
        related_pin \
          : "A" ;
        cell_rise (scalar) { values ("-1.5e-3, +2, .25, 3.") ; }
      }
    }
  }
}
/* trailing comment */
