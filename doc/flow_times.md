# Flow times

The times below were measured on this machine (`nproc` gives 8) in a clean clone of commit cd3e11a, with every command pinned to two cores by `taskset -c 0,1`, as the CI budget assumes. The whole `.ci/run` of the same commit, unpinned and with an empty HOME, took 45 s including the pip installs.

| stage | command | wall time | budget on 2 cores |
|---|---|---|---|
| build (sizing, cdac netlist and layout) | `make build` | 3.8 s | 2 min |
| pytest, with ngspice | `python3 -m pytest -q` (256 tests) | 17.3 s | 6 min |
| own layout rules | `make rules` | 0.5 s | |
| weights of the extracted cdac | `make weights` (signoff extract and one ngspice run) | 1.9 s | |
| signoff drc of cdac | `signoff run signoff/sar10.toml` | 13 s | 8 min for drc, lvs and pex |
| signoff lvs of cdac | same run | 1 s | |
| signoff pex of cdac | same run | 1 s | |
| signoff faults (msb_unit_removed, top_plate_shield_deleted, outer_strips_plain) | same run | 12 s | 16 min |
| whole signoff run | same run | 25.8 s | |

The drc time is KLayout's main and extra rules on the one cell. lvs and pex are short because the array has no transistors and its wiring is extracted as capacitance only (`parasitics = "c"`). Each fault rebuilds the layout in a copy of the project; the shield fault then runs the own rule there, and outer_strips_plain runs `make weights`.

No bench runs yet, so the bench stages of the budget have no figure.
