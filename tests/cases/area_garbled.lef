VERSION 5.7 ;
MACRO RM_TEST_1P_64x4_c1
  CLASS BLOCK ;
  SIZE 40.0 10.0 ;
END RM_TEST_1P_64x4_c1
END LIBRARY
