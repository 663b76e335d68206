# Case for tests/test_compare.py: SIZE of several macros, some broken.
VERSION 5.7 ;
MACRO cell_good
  CLASS CORE ;
  SIZE 4.140 BY 2.720 ;
END cell_good
MACRO cell_good_longer
  CLASS CORE ;
  SIZE 6.900 BY 5.440 ;
END cell_good_longer
MACRO cell_nosize
  CLASS CORE ;
  SITE unithd ;
END cell_nosize
MACRO cell_garbled
  CLASS CORE ;
  SIZE 4.1x0 BY 2.720 ;
END cell_garbled
MACRO cell_zero
  CLASS CORE ;
  SIZE 0.000 BY 2.720 ;
END cell_zero
END LIBRARY
