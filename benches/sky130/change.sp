icomp cell change, SKY130
* ----------------------------------------------------------------------------
* change.sp   SKY130 comparator decision after a cell change
* ----------------------------------------------------------------------------

.include $ROOT/build/benches/sky130/cells.spice
.include $ROOT/benches/change.inc

.end
