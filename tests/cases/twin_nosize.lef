# twin_nosize.lef -- written by the project for tests/cells.test: a LEF
# whose macro usc_twin_nosize has no SIZE statement.
VERSION 5.7 ;
MACRO usc_twin_nosize
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SITE unithd ;
END usc_twin_nosize
END LIBRARY
