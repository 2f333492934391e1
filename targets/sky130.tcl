# ----------------------------------------------------------------------------
# sky130.tcl   default sizing targets of the SKY130 segment
# ----------------------------------------------------------------------------

#       key              value          unit
target  kit              sky130
target  unit_current     16             uA
target  reference        16             uA
target  sigma            0.8            %
target  rout             10             MOhm
target  vout_lo          0.70           V
target  supply           {1.62 1.98}    V
target  temps            {-40 125}      C

# ---------------------------------------------------------------- design rules

# Half of the 16 nA cal_error row is left to the cell, and half to the
# comparator and the reference unit.
target  margin           0.05           V
target  switch_drop      0.02           V
target  cascode_gmid     15             1/V
target  cal_error        8              nA
target  edge             0.5            ns
target  skew             2

# ---------------------------------------------------------------- comparator

# The comparator offset is common to every cell that it calibrates, so its
# sigma is held to the unit sigma (0.8 % of 16 uA), and the trim range that
# covers the cell spread then covers the offset as well.
target  bias_current     4              uA
target  offset           10             nA
target  offset_sigma     128            nA
target  decide           500            ns
target  cout_load        10             fF

# The tool reads the phase margin of the follower loop up to 6 degrees
# above ngspice at -40 C, so the target of 65 degrees keeps 60 on the
# segment.
target  follower_margin  65             deg
