# ipcalm

ipcalm is a current-mode logic (CML) standard-cell library for IHP SG13G2.
Every logic signal is a differential pair with a swing of one third of VDD,
and every gate steers a constant tail current set by one bias voltage (VBN).
A replica bias cell makes VBN, and a Metal1 bias rail carries it through every
row. All row cells share one pitch and one template (doc/template.rst), so
differential paths are placed and routed by OpenROAD without hand edits.

Cells are drawn by the project's own C++ generator (gen/) from symbolic
sources (sym/), checked against their schematics (cdl/), characterised with
ngspice on extracted netlists, and signed off with `signoff`.

## Cells

The library holds the cells in the following table. Cells not listed are not
built yet, and signoff/pending names each of them.

| Cell           | Function                                         | Size            |
|----------------|--------------------------------------------------|-----------------|
| ipcalm_buf_1   | buffer and inverter, drive 1                     | 5.28 x 7.56 um  |
| ipcalm_and2_1  | AND2 and NAND2, drive 1                          | 10.56 x 7.56 um |
| ipcalm_rbias_1 | replica bias, sets VBN for a swing of VDD/3      | 21.12 x 7.56 um |
| ipcalm_tap_1   | substrate and NWell ties, VBN decoupling to VSS  | 3.84 x 7.56 um  |
| ipcalm_fill_1  | fill, rails, bias rail and wells                 | 0.48 x 7.56 um  |
| ipcalm_fill_2  | fill, rails, bias rail and wells                 | 0.96 x 7.56 um  |
| ipcalm_fill_4  | fill with VBN decoupling to VSS                  | 1.92 x 7.56 um  |

The benches and signoff fixtures of the buffer and the AND2 take VBN from the
extracted ipcalm_rbias_1, as a block does. The AND2 is described in
doc/and2.rst and the two-level headroom study that sized it in
doc/headroom.rst, the replica bias in doc/rbias.rst, the fill cells in
doc/fill.rst, and the Liberty files and Verilog models in doc/liberty.rst.

## Routed block

block/ holds a structural Verilog netlist that uses every row cell, and the
OpenROAD flow that places and routes it (doc/block.rst). `make` assembles a
platform for the flow in build/block/platform from the kit's technology LEF,
the site and the cells' LEF, Liberty and GDS, with the project's own track,
tap and power scripts, and runs the flow scripts of `$FLOW_HOME` on it. The
flow skips synthesis, clock tree synthesis and every resizing step, so the
pairs of the netlist reach the layout unchanged. Taps stand at both ends of
every row and in aligned columns every 52 sites, and every power strap and
its cuts stand over those columns. A check lists every power-grid via inside
an instance other than a tap, and the build fails if it lists any.

## Requirements

The following must already be on the machine. `make` does not install them.

- Debian (or a derivative with apt-get and dpkg), GNU Make and Python 3
- the IHP SG13G2 open PDK in `$PDK_ROOT/ihp-sg13g2`
- `signoff`, the sign-off command, on the PATH
- KLayout, Magic, Netgen, ngspice and OpenSTA (sta) on the PATH (signoff
  runs them, and the power test of the Liberty files runs sta)
- OpenROAD (openroad) on the PATH and OpenROAD flow scripts in
  `$FLOW_HOME`, for the routed block
- Icarus Verilog (iverilog and vvp) on the PATH, for the test of the Verilog
  models

`make` installs the rest before it builds anything:

- the Debian packages `cmake g++ libtomlplusplus-dev nlohmann-json3-dev
  libgtest-dev python3-venv`, with apt-get when run as root. Run as another
  user, `make` stops with one line that gives the apt-get command to run as
  root.
- the Python packages of requirements.txt, in a virtual environment in
  build/venv that every Python step of the Makefile uses.

A second `make` finds both steps done and installs nothing. `make clean`
removes build/ with the virtual environment.

## Use

    make          # install packages, build the generator and cells, check, extract, characterise, route the block
    make test     # unit and bench tests, whole paths, then signoff run signoff/ipcalm.toml
    make headroom # two-level headroom, steering and skew studies (doc/headroom.rst)

The whole-path stage (`make paths`) times buffer chains with OpenSTA and the
committed Liberty files and compares them with ngspice on the extracted
cells (doc/liberty.rst, section 5). A path that misses by more than 5% fails
the stage unless signoff/pending lists it.

`make test` ends with the verdict of `signoff run`. Only a last line of
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
on the list of open items, signoff/pending, which CI prints after every run.
No release is made while that list holds a row.

`make` runs in stages and prints the time of each: install and build the
generator, generate and extract the cells, characterise the central cells,
route the block, characterise the later cells. It characterises every cell at
both corners into build/lib/, with one ngspice worker for each core (`make
JOBS=2` sets the number). `make views` copies the generated LEF abstracts,
the pin access report and the Liberty files over the committed ones in lef/,
doc/ and lib/, writes the Verilog models' specify blocks from the typical
Liberty file, and writes the routed block's page doc/block.rst and its
picture doc/block.png. signoff's rebuilt check
compares the committed files with the ones just built. `make bench` prints the
generator's time per cell.

## Layout

| Path          | Content                                              |
|---------------|------------------------------------------------------|
| sym/          | symbolic sources                                     |
| cdl/          | schematics, written apart from the layout            |
| lef/          | LEF abstracts and the site, generated by gen         |
| lib/          | Liberty files, written by char                       |
| verilog/      | Verilog models                                       |
| gen/          | the C++ generator, its tests and the layout checks   |
| char/         | the characteriser, Liberty writer and its tests      |
| bench/        | SPICE benches for the specification and the studies  |
| block/        | routed block: netlist, flow, platform and checks     |
| signoff/      | signoff configuration, locked limits, open items     |
| setup/        | the Debian package step of `make`                    |
| doc/          | template, cells, Liberty, pin access, block, review  |
| tests/cases/  | test inputs written by the project                   |
| tests/faults/ | planted faults that signoff's faults check applies   |
