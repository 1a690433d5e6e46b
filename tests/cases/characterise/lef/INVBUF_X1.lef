# INVBUF_X1, only the size that the characteriser reads for the area
MACRO INVBUF_X1
  SIZE 2.4 BY 5.88 ;
END INVBUF_X1
