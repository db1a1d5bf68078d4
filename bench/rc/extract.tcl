gds read $::env(CORE_GDS)
load core
select top cell

# every label a port, so that extresist finds a driving point on the LO
# lines, which reach only gates
port makeall
extract all
ext2sim labels on
ext2sim

extresist simplify off
extresist threshold 0
extresist tolerance 1e-6
extresist all

ext2spice format ngspice
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice extresist on
ext2spice -o core_rc.spice
quit -noprompt
