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
