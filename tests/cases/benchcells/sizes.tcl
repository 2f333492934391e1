# ----------------------------------------------------------------------------
# sizes.tcl   hand-made sizes for the bench-cell tests
# ----------------------------------------------------------------------------

# Every entry has its own m, and MCAS has no MCASB in series.

# ------------------------------------------------------------ unit

#                    name   type    w       l     nf  m
dict set sizes unit  M1A   {nfet    2.00   1.00  1   4}
dict set sizes unit  M1B   {nfet    2.00   1.00  1   3}
dict set sizes unit  M2    {nfet    1.00   0.50  1   2}
dict set sizes unit  M4    {nfet    1.00   0.15  1   5}
dict set sizes unit  M5    {nfet    1.00   0.15  1   6}
dict set sizes unit  M3A   {nfet    1.00   0.15  1   7}

# ----------------------------------------------------------- latch

#                    name   type    w       l     nf  m
dict set sizes latch MLP   {pfet    0.42   0.15  1   1}
dict set sizes latch MLN   {nfet    0.42   1.00  1   1}

# ------------------------------------------------------------ bias

#                    name   type    w       l     nf  m
dict set sizes bias  MR1A  {nfet    2.00   1.00  1   4}
dict set sizes bias  MR1B  {nfet    2.00   1.00  1   3}
dict set sizes bias  MR2   {nfet    1.00   0.50  1   2}
dict set sizes bias  MC1A  {nfet    2.00   1.00  1   8}
dict set sizes bias  MC1B  {nfet    2.00   1.00  1   9}
dict set sizes bias  MQ1A  {nfet    2.00   1.00  1   10}
dict set sizes bias  MQ1B  {nfet    2.00   1.00  1   11}
dict set sizes bias  MQ2   {nfet    1.00   0.50  1   12}
dict set sizes bias  M3R   {nfet    1.00   0.15  1   13}
dict set sizes bias  MCAS  {nfet    1.00   2.00  1   1}
dict set sizes bias  MP1   {pfet    2.00   0.50  1   14}
dict set sizes bias  MP2   {pfet    2.00   0.50  1   15}
