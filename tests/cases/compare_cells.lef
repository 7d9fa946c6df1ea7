# ------------------------------------------------------------------------------
# compare_cells.lef     Test input: two macros, one without a SIZE
# ------------------------------------------------------------------------------
VERSION 5.7 ;

MACRO prelix__inv_1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 BY 2.040 ;
  SITE prelix_core ;
END prelix__inv_1

MACRO prelix__nosize_1
  CLASS CORE ;
  SITE prelix_core ;
END prelix__nosize_1

MACRO prelix__nor3_1
  CLASS CORE ;
  SIZE 2.300 BY 2.040 ;
END prelix__nor3_1

MACRO prelix__garbled_1
  CLASS CORE ;
  SIZE 2.300 2.040 ;
END prelix__garbled_1

END LIBRARY
