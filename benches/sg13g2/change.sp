icomp cell change, SG13G2
* ----------------------------------------------------------------------------
* change.sp   SG13G2 comparator decision after a cell change
* ----------------------------------------------------------------------------

.include $ROOT/build/benches/sg13g2/cells.spice
.include $ROOT/benches/change.inc

.end
