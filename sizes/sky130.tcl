# ----------------------------------------------------------------------------
# sky130.tcl   device sizes of the SKY130 cells
# ----------------------------------------------------------------------------

# Width is the total of one instance over its fingers, in um. An instance of
# m units is drawn as m separate devices.

# ---------------------------------------------------------------- icomp

#                     name  type  w      l     nf  m
dict set sizes icomp  MB    {nfet  2.00   2.00  1   1}
dict set sizes icomp  MT    {nfet  1.00   8.00  1   1}
dict set sizes icomp  MC    {nfet  2.00   2.00  1   1}
dict set sizes icomp  MD    {pfet  0.42   1.00  1   1}
dict set sizes icomp  MF    {nfet  40.00  0.15  8   1}
dict set sizes icomp  M7    {pfet  8.00   2.00  2   8}
dict set sizes icomp  M8    {pfet  8.00   2.00  2   8}
dict set sizes icomp  M5    {pfet  96.00  1.00  16  1}
dict set sizes icomp  M6    {pfet  96.00  1.00  16  1}
dict set sizes icomp  M1    {nfet  0.42   1.00  1   1}
dict set sizes icomp  M2    {pfet  0.42   1.00  1   1}
dict set sizes icomp  M3    {nfet  0.42   4.00  1   1}
dict set sizes icomp  M4    {pfet  8.00   0.50  2   1}
dict set sizes icomp  MRN   {nfet  0.42   0.15  1   1}
dict set sizes icomp  MRP   {pfet  0.42   0.15  1   1}
dict set sizes icomp  MIN   {nfet  0.42   0.15  1   1}
dict set sizes icomp  MIP   {pfet  0.84   0.15  1   1}
dict set sizes icomp  MO1N  {nfet  0.42   4.00  1   1}
dict set sizes icomp  MO1P  {pfet  8.00   0.50  2   1}
dict set sizes icomp  MO2N  {nfet  0.42   0.15  1   1}
dict set sizes icomp  MO2P  {pfet  0.84   0.15  1   1}
dict set sizes icomp  MO3N  {nfet  0.84   0.15  1   1}
dict set sizes icomp  MO3P  {pfet  1.68   0.15  1   1}
