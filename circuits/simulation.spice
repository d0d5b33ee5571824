* ============================================================================
* simulation.spice  simulation-wide parameters of the macro
* ============================================================================
* hbt_selft switches the npn13G2 self-heating network. It is 1 in every
* bench but one: the kit's thermal network stalls at zero current at ff and
* 85 C, so the power-down bench, in which no HBT carries current, sets it
* to 0 and its row says so.
.param hbt_selft=1
