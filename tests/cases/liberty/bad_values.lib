/* Tables whose values the reader must refuse, one fault to a group. */
library (small) {
  not_a_number (nan) {
    values ("1, 2", "3, nan") ;
  }
  empty_item (gap) {
    values ("1, , 2") ;
  }
  no_rows (empty) {
    values () ;
  }
  twice (two) {
    values ("1") ;
    values ("2") ;
  }
  no_values (index_only) {
    index_1 ("1") ;
  }
}
