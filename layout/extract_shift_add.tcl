# silver-tally: the project's own extraction of the drawn shift_add core.
#
# The same Magic extraction that the sign-off runs (flattened, the kit's
# ngspice style, capacitance only), written with distributed junction areas
# (ext2spice -d). Without -d, one shorted dummy on each pad bitline carries
# the net's whole diffusion while the other terminals keep their own, so the
# pad bitlines, which carry 32 to 56 shorted dummies each, came out with
# about half as much diffusion again as the distributed netlist gives them
# (RBL0: 18.2 against 11.9 um2 of n diffusion), and RBL3, with four, the same
# in both (doc/failures/dummy_diffusion.rst).
#
# Run from the project's root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#     layout/extract_shift_add.tcl
gds read build/layout/shift_add.gds
load shift_add
select top cell
flatten shift_add_flat
load shift_add_flat
cd build/extracted
extract style ngspice()
extract do local
extract all
ext2spice format ngspice
ext2spice scale off
ext2spice cthresh 0
ext2spice merge none
ext2spice -d -o shift_add_distrib.spice
quit -noprompt
