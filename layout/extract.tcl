# capbank extraction from the flattened layout, capacitance only, every finger its own device
crashbackups stop
drc off
file mkdir build/pex
cd build/pex
gds readonly true
gds read ../gds/capbank.gds
load capbank
flatten capbank_flat
load capbank_flat
select top cell
expand
extract do local
extract no resistance
extract do aliases
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
extract all
ext2spice -o capbank_fingers.spice
quit -noprompt
