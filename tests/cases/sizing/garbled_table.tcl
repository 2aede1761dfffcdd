# ==============================================================================
# garbled_table.tcl  Device table whose Vds grid holds a word
# ==============================================================================

set devtable(corners)  {tt}
set devtable(finger_w) 5.0
set devtable(lengths)  {2}
set devtable(vds)      {0.5 1.0 one}
set devtable(vgs)      {1.0 2.0}
set devtable(cvds)     {0.5 10.0}
set devtable(cvgs)     {0.0 3.0}
