# rovsar

rovsar sizes charge-redistribution SAR ADCs with monotonic capacitor switching and bootstrapped sampling. It turns a specification file into device sizes, netlists and layouts, and every figure it predicts is held against ngspice or a hand calculation in the tests. It is proved on one macro, sar10: an asynchronous 10-bit SAR at 100 kS/s and 1.2 V on IHP SG13G2, for -40 to 85 C.

The first cell carried the whole way is the capacitor array (cdac). Its design, layout and extracted figures are described in [doc/cdac.md](doc/cdac.md). The bootstrapped input switch and the bottom-plate drivers are sized and netlisted, and every figure the tool predicts for them is held against ngspice ([doc/bootstrap.md](doc/bootstrap.md), [doc/drivers.md](doc/drivers.md)); they have no layout yet. The comparator, a double-tail dynamic comparator, is sized by a search held against bounds on its delay, the room at its last decision, its gate charge in track, its reset and its noise at every decision and corner, and against a linearity yield predicted from 10^4 mismatch draws ([doc/comparator.md](doc/comparator.md)); its gds/gm at the trip, that yield, its gm/Id spread in place and its noise against a noisy copy are listed misses in signoff/pending. The power-down switch, a long-channel PMOS header behind a gate resistor with an NMOS clamp on the switched rail, is sized from the rail's drop while the comparator decides, its rise at wake and its leakage, and each of these figures is held against ngspice ([doc/powerdown.md](doc/powerdown.md)). The whole macro is netlisted from the same record, and the SAR logic (rtl/sar_logic.v) converts with it at transistor level inside ngspice through d_cosim ([doc/sar10.md](doc/sar10.md)). The sampling, stress, leakage, start-up, comparator and kickback benches hold their rows on the sar10 schematic at every corner ([doc/sampling.md](doc/sampling.md), [doc/stress.md](doc/stress.md), [doc/leakage.md](doc/leakage.md), [doc/startup.md](doc/startup.md), [doc/comparator.md](doc/comparator.md), [doc/kickback.md](doc/kickback.md)); the stress row misses there. The linearity bench draws the kit's MIM mismatch on both sides of the extracted cdac and the comparator's offsets from the sizing record's model, 40 samples at tt, and checks the behavioural loop's transition search against a sine histogram ([doc/linearity.md](doc/linearity.md)).

## Use

On a fresh machine, from the root of the clone:

    make          # installs the package, sizes specs/sar10.toml, writes every netlist and layout into build/
    make logic    # the SAR logic as a d_cosim library, build/sar10/sar_logic.so (also part of make)
    make views    # every netlist, layout and include again from build/sar10/sizing.json, for faults that change a generator
    make blocks   # copies build/sar10/sar10.blocks.toml, the block rows whose limits the sizing sets, to signoff/
    make test     # pytest, the own layout rules, the weights and wiring of the extracted array, then signoff run signoff/sar10.toml
    make extract  # signoff's extraction of the cdac layout alone, build/extracted/cdac.spice (make weights runs it first)
    make mc       # the linearity bench on 500 mismatch samples outside CI, two at a time; rewrites its block of doc/linearity.md

`rovsar size specs/sar10.toml` is what `make` calls. It measures the kit's lv devices and rhigh in ngspice at every corner of the spec (build/sar10/runs/), sizes the array, the bootstrapped switch, the drivers, the comparator, the power-down switch and the logic's hold gap, and writes build/sar10/sizing.json (every size with the figure that set it, and every predicted figure), the netlists cdac.spice, bootstrap.spice, drivers.spice, comparator.spice, powerdown.spice and the macro sar10.spice, the layout cdac.gds, and sar_timing.vh, the delays of the logic, and sar10.blocks.toml, the comparator's charge row at the limit that its sizing sets (`make blocks` copies it to signoff/, and signoff holds the copy equal to it). A run that fails writes nothing into build/. It also leaves build/sar10/sized.pickle, the sizing with a digest of the spec and of every source of the package; the tests take it in place of sizing again while the digest still matches, so a copy with a planted fault sizes afresh. It took 3 min 7 s on four cores of the shared 8-core machine with the comparator's five trials (doc/flow_times.md).

`make energy` and `make ron` run the switching-energy and switch-resistance checks alone; the planted tool faults of signoff/sar10.toml call them.

## Sign-off

Sign-off is the `signoff` command of the machine, configured in signoff/sar10.toml. Only a run whose last line is SIGNOFF PASS is signed off. A last line of SIGNOFF OPEN means that everything that failed is listed in signoff/pending with its reason. The limits and the pending list are copies of locked files and are compared by `signoff run` itself.

## Tools and packages

| tool | used for |
|---|---|
| signoff | DRC, LVS, extraction, benches and planted faults; the project's sign-off |
| ngspice 45 | prediction checks in the tests, through spicelib |
| Icarus Verilog 13 | the tests of the SAR logic (rtl/sar_logic.v) |
| Verilator 5.046 | the d_cosim library of the SAR logic, built by ngspice's vlnggen script, and a test that the RTL runs the same as in Icarus |
| d_cosim (XSPICE code model of ngspice) | the SAR logic inside ngspice decks, through benches/sar_logic.spice |
| KLayout (Python module klayout) | layouts and the own layout rules |
| Magic and netgen | called by signoff for LVS and extraction |
| IHP SG13G2 under $PDK_ROOT | models, layer table and design rule values, read at run time |

| Python package | used for |
|---|---|
| Python 3.11 | the tool and its tests |
| numpy | behavioural SAR loop, DNL and INL |
| scipy | physical constants |
| sympy | closed forms of the switching energy |
| jinja2 | netlist templates |
| spicelib | ngspice runs |
| klayout | layout generators and rules |
| gdstk | a second GDS reader in the layout tests |
| pytest | tests |
| optuna 5.1.0 | the Cb against switch-width search of the bootstrapped switch, pinned so that a fixed seed gives the same trials |

numpy, scipy, sympy, jinja2, spicelib, klayout, gdstk, optuna and pytest install from PyPI for Python 3.11 on this machine, and .ci/run installs them by name, so no stand-in is used for them.

## Repository

| path | holds |
|---|---|
| rovsar/ | the tool: spec, kit, sizing, netlist templates, layout generators and rules, ngspice runner, behavioural model |
| specs/ | specification files for the tool |
| benches/ | ngspice decks |
| signoff/ | signoff configuration, the copy of the locked limits, the pending list |
| tests/ | pytest; tests/cases/ for inputs written here, tests/faults/ for planted faults |
| doc/ | design notes, the design review table and the measured flow times |
