VERSION 5.7 ;
MACRO test_cell_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1.380 BY 2.720 ;
END test_cell_1
MACRO test_cell_2
  SIZE 9.200 BY 2.720 ;
END test_cell_2
END LIBRARY
