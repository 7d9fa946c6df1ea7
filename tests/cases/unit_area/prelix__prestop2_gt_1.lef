# ------------------------------------------------------------------------------
# prelix__prestop2_gt_1.lef     Test input: unit area sum
# ------------------------------------------------------------------------------
VERSION 5.7 ;

MACRO prelix__prestop2_gt_1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 5.980 BY 2.040 ;
  SITE prelix_core ;
END prelix__prestop2_gt_1

END LIBRARY
