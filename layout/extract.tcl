# FLAT EXTRACTION
# Device positions for the centroid check; the hierarchy is flattened so that every device
# line names the core's own nets.
gds read build/layout/integrator.gds
load integrator
flatten integrator_flat
load integrator_flat
cd build/layout
extract all
quit -noprompt
