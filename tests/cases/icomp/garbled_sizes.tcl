# ----------------------------------------------------------------------------
# garbled_sizes.tcl   sizes file with an open brace
# ----------------------------------------------------------------------------

dict set sizes unit  M1A   {nfet    4.27   2.05  1   3}
dict set sizes icomp  M7    {pfet  8.00   2.00  2   8
