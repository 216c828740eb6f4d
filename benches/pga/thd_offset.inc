* written by blocks/pga/sizing.py; change the script and run it again instead of editing
* three-sigma input offset of the M1 pair
.param voffset_mv = 6.322
