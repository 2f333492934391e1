# ----------------------------------------------------------------------------
# sg13g2.tcl   default sizing targets of the SG13G2 segment
# ----------------------------------------------------------------------------

#       key              value          unit
target  kit              sg13g2
target  unit_current     16             uA
target  reference        16             uA
target  sigma            0.8            %
target  rout             10             MOhm
target  vout_lo          0.50           V
target  supply           {1.08 1.32}    V
target  temps            {-40 125}      C

# ---------------------------------------------------------------- design rules

# Half of the 16 nA cal_error row is left to the cell, and half to the
# comparator and the reference unit.
target  margin           0.05           V
target  switch_drop      0.02           V
target  cascode_gmid     20             1/V
target  cal_error        8              nA
target  edge             0.5            ns
target  skew             2

# ---------------------------------------------------------------- booster

# Each cell regulates the gate of its cascode with a PMOS booster, whose
# loop returns V1 of the cell to V1 of the reference unit. M2 runs in weak
# inversion, because a low VGS of M2 leaves the booster room above G2.
target  booster_current  1              uA
target  v1_match         5              mV
target  phase_margin     45             deg
target  regulated_gmid   24             1/V

# ---------------------------------------------------------------- comparator

# The comparator offset is common to every cell that it calibrates, so its
# sigma is held to the unit sigma (0.8 % of 16 uA), and the trim range that
# covers the cell spread then covers the offset as well.
target  bias_current     4              uA
target  offset           10             nA
target  offset_sigma     128            nA
target  decide           500            ns
target  cout_load        10             fF
target  follower_margin  65             deg
