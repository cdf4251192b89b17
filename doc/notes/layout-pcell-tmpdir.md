# layout: two builds of the GDS at once removed each other's PCell code

**What failed.** The CI run of `signoff run signoff/aldtri.toml` on a clean clone: the faults check gave an
error for tri_beside_phb, "the fault's build failed": KLayout stopped in the kit's PCell library,
FileNotFoundError: /tmp/bondpad_code_pre.py, and then layout/core.py could not make its first PCell.
The other fault, built at the same moment in another copy, was caught as before.

**Cause.** The kit's PCell library (sg13g2_pycell_lib) preprocesses each PCell's code into a file of fixed
name in the temporary folder, loads it and removes it. Two KLayout runs at once (signoff builds both faults'
copies side by side) write, load and remove the same files, and one loses them.

**Fix.** The Makefile gives each KLayout run a TMPDIR of its own (mktemp -d, removed after). Two builds of
build/gds/core.gds in two clones at once then both wrote their GDS.
