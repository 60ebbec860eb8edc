* the 2 MHz part's core in the array fixture
xcore vdd 0 pd pdb pd en0 en1 en2 enb0 enb1 enb2 chgb chg spr sprb vbn vcn vbp vcp vl vref ramp redramp_core
