# rovsar

rovsar sizes charge-redistribution SAR ADCs with monotonic capacitor switching and bootstrapped sampling. It turns a specification file into device sizes, netlists and layouts, and every figure it predicts is held against ngspice or a hand calculation in the tests. It is proved on one macro, sar10: an asynchronous 10-bit SAR at 100 kS/s and 1.2 V on IHP SG13G2, for -40 to 85 C.

The first cell carried the whole way is the capacitor array (cdac). Its design, layout and extracted figures are described in [doc/cdac.md](doc/cdac.md).

## Use

On a fresh machine, from the root of the clone:

    make          # installs the package, sizes specs/sar10.toml, writes every netlist and layout into build/
    make test     # pytest, the own layout rules, the weights of the extracted array, then signoff run signoff/sar10.toml

`rovsar size specs/sar10.toml` is what `make` calls. It writes build/sar10/sizing.json (every size and predicted figure), build/sar10/cdac.spice and build/sar10/cdac.gds. A run that fails writes nothing into build/.

## Sign-off

Sign-off is the `signoff` command of the machine, configured in signoff/sar10.toml. Only a run whose last line is SIGNOFF PASS is signed off. A last line of SIGNOFF OPEN means that everything that failed is listed in signoff/pending with its reason. The limits and the pending list are copies of locked files and are compared by `signoff run` itself.

## Tools and packages

| tool | used for |
|---|---|
| signoff | DRC, LVS, extraction, benches and planted faults; the project's sign-off |
| ngspice 45 | prediction checks in the tests, through spicelib |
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
| optuna | the Cb against switch-width search of the bootstrapped switch; not installed yet, because nothing imports it before that search is written |

numpy, scipy, sympy, jinja2, spicelib, klayout, gdstk and pytest install from PyPI for Python 3.11 on this machine, and .ci/run installs them by name, so no stand-in is used for them. optuna has not been asked of the registry yet, because nothing imports it.

## Repository

| path | holds |
|---|---|
| rovsar/ | the tool: spec, kit, sizing, netlist templates, layout generators and rules, ngspice runner, behavioural model |
| specs/ | specification files for the tool |
| benches/ | ngspice decks |
| signoff/ | signoff configuration, the copy of the locked limits, the pending list |
| tests/ | pytest; tests/cases/ for inputs written here, tests/faults/ for planted faults |
| doc/ | design notes, the design review table and the measured flow times |
