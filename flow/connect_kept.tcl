# Supply pins of the kept drivers

# Connect the supply pins, because global_connect skips dont_touch instances
set kept [get_cells {u_pdo u_pdob}]
unset_dont_touch $kept
global_connect
set_dont_touch $kept
