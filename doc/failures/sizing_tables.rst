Sizing tables
=============

No model bin for pfet_01v8_lvt at L 0.15 um
-------------------------------------------

The first trial deck of the sweep instantiated sky130_fd_pr__pfet_01v8_lvt at W 4 um, L 0.15 um,
and ngspice stopped with "could not find a valid modelname". The kit's model file for this
device starts its length bins at 0.35 um (lmin 3.45e-7). tools/sizing_tables.py now treats that
message as a missing bin, skips the table with the reason printed, and writes the other tables.
The loads of the ring and every other LVT PMOS on vreg must therefore use L of at least 0.35 um.
