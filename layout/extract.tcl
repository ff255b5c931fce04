# EXTRACTION
# Run apart from the drawing script, on the GDS, because a DRC run in the same session can drop the
# resistors from the extraction.
gds read lna_core.gds
load lna_core
select top cell
extract all
ext2spice cthresh 0
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice -o lna_core_extracted.spice
quit -noprompt
