# boolean-branch-sizer

A small standard-cell library for IHP SG13G2 in which the carry cells of a carry-select
adder are drawn in the branch-based style, and the Python tool `bbs` that makes it. The tool
sizes each cell, draws it with gdstk from a rule table read out of the kit's DRC deck, writes
its views and hands it to sign-off. The library answers one question for a datapath group:
whether branch-based carry cells come out smaller than conventional NAND/NOR cells once they
are laid out, extracted and routed.

All cells sit on our own template of eight 0.42 µm tracks (3.36 µm high, site `bbs8t`),
which the page "The bbs8t template" in doc/ describes. Every device width from Act.a to its
row's one-finger maximum draws in one finger. The tool derives a branch cell's chains from
its Boolean function and draws them, and writes the series-parallel networks of a
conventional cell's static gates, as the page "The branch cells" describes. The library
holds bbs_inv_1, the carry box bbs_csc0_1, the half adder bbs_ha0_1, their conventional
peers bbs_csc0_conv_1 and bbs_ha0_conv_1, and the tap cell bbs_tap, each with Liberty at tt
and ss from the extracted layout, as the page "Characterisation" describes. Each cell is
sized against the kit's own cell of its function, as the page "The sizing loop" describes.
The conventional peers are at their starting widths until their sweep, and signoff/pending
lists the bounds that both half adders miss. Every other cell, block and fault of the plan stands in signoff/pending until it is
built.

## Set-up and use

On a fresh machine, two commands do all the set-up that they need. Both start with
`make install`, which creates a virtual environment in .venv inside the checkout and
installs the package there with its dependencies, so that two clones on one machine each
run their own code and the machine's Python is left as it is. Every target, tools/ script
and test runs from that environment, and a target that needs the package before it is
installed says so and stops. `.venv/bin/python -m bbs` runs the tool by hand.

| Command | What it does |
|---|---|
| `make library` | installs the package, draws and characterises every cell with its views under build/, writes the bounds, routes ripple8 in both styles in one die and runs `signoff run signoff/bbs.toml` |
| `make test` | installs, draws every cell and runs the kit's DRC on them in two rows that share a rail, characterises every cell, times the kit's references and our cells in the sizing bench, places and routes ripple8 in both styles in one die, runs the unit tests, the Figure 3 and ripple8 benches, the whole sign-off with its planted faults, the cross-check and the width cases, and prints signoff/pending |

Other targets are `make cells` (draw under build/), `make arrangement` (place the drawn cells
in two rows that share a rail, meeting at their corners as tests/cases/arrangement/corner.yaml
lists, and run the kit's DRC on them and their planted fault with signoff/arrangement.toml), `make lib -j` (extract and
characterise every drawn cell at tt and ss into build/lib/, one ngspice session for each
group of side states of each arc), `make models` (write the
Verilog models with delays from the tt Liberty), `make bounds -j` (time the kit's
reference cells and our drawn cells in the sizing bench and write the bounds, as the page
"Delay bounds" describes), `make views` (all four, then copy the built schematic, LEF,
Verilog, Liberty and bounds into spice/, lef/, verilog/, lib/ and bench/), `make signoff`, `make figure3` (run
tb/figure3_tb.v under Icarus Verilog), `make ripple8` (run every input vector of ripple8 in
each style on the models), `make block` (place and route the library block, ripple8 in both
styles in one die, with OpenROAD flow scripts under build/block and compare the worst path
of each half in OpenSTA and ngspice, as the page "Blocks" describes), `make widths` (draw bbs_inv_1 and bbs_csc0_1 at the
edges of their rows, bbs_csc0_1 folded and with its split column's devices at their row maxima, and the recorded drawings of bbs_csc0_1 and bbs_ha0_1 again at narrower widths, under build/widths and run drc, lvs, pex, lef and
logic on them with signoff/widths.toml) and `make template` (print the template's derived
limits). `.venv/bin/python -m bbs start NAME` writes a cell's starting sizing record, with the
placement that its search finds. `make size CELL=NAME` sweeps a cell against its bound and
writes its record, and `make crosscheck` compares every swept record with the cell as
drawn now, as the page "The sizing loop" describes.

## Tools

The project needs the kit ihp-sg13g2 under `$PDK_ROOT`, Python 3.11 or newer with its venv
module, Icarus Verilog, OpenROAD with OpenSTA, OpenROAD flow scripts under `$FLOW_HOME`
with their ihp-sg13g2 platform, and `signoff`,
the sign-off command on this machine's path, with the KLayout, Magic, Netgen and ngspice that
it calls. Only the last line of `signoff run` decides: SIGNOFF PASS is signed off, and nothing
else is. While items remain in signoff/pending, the best verdict is SIGNOFF OPEN.

## Layout of the repository

| Folder | Contents |
|---|---|
| bbs/ | the tool: template, branches, starting sizing, placement, layout, views, characterisation, sizing bench and loop, rule table loader, the ripple8 netlists and the library block, the flow platform and the path timing |
| cells/ | one description per cell: pins, function, stages and starting point |
| sizing/ | the widths and placement each cell is drawn with |
| rules/ | the rule table, generated by tools/rules_from_deck.py |
| template/ | the template's policy choices, and the fill step of the flow platform |
| spice/, lef/, verilog/, lib/ | committed views, generated by `make views` |
| signoff/ | the sign-off configurations of the library, of the width cases, of the cells in two rows and of a sizing candidate, their shared corners, the library's limits as the specification locks them (bbs.limits.toml, copied from the shared lock and never edited), the generated bench and spec rows, and the list of open items |
| bench/ | the kit's reference cell for each function, and the bounds that `make bounds` writes |
| doc/ | the template, the branch cells, the characterisation, the delay bounds, the sizing loop, the blocks, the design review table and measured run times |
| tb/ | the Figure 3 and ripple8 benches for Icarus Verilog |
| tests/ | unit tests, with our own inputs in tests/cases/, files kept from tool runs in tests/fixtures/ and the planted faults in tests/faults/ |
| tools/ | the rule table's generator, the cell pictures and the cross-check |
