seg6 bias start-up, SKY130
* ----------------------------------------------------------------------------
* powerup.sp   SKY130 full-scale current after the supply rises
* ----------------------------------------------------------------------------

* While the bias is still off, the V1 and V2 nodes of the cells float, and
* Newton then needs about 30 iterations a time step. 1 TOhm from every node
* to ground settles them, and its 1.6 pA at VDD moves no figure at the 1 %
* that the bench resolves.
.option klu method=gear rshunt=1e12
.include $ROOT/build/benches/sky130/cells.spice
.include $ROOT/benches/powerup.inc

.end
