/* A cell outside any library group. */
cell (BUF_X1) {
  area : 4 ;
}
