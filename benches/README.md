# Benches

Each bench is a plain ngspice deck. The rovsar module that runs it fills in the kit's model folder and the netlist, runs the deck in its own folder with one thread, and reads the `name = value` lines that the deck prints.

| bench | what it shows | how long it runs | how its result is read |
|---|---|---|---|
| cdac_weights.sp | the weight of every bottom-plate net of the extracted cdac at the floating top plate, with every other net held | 150 fixed steps, well under a second | `weight_<net>` is the top-plate step over the source step, which is C_k / C_sigma; their sum is the attenuation Ctot/(Ctot + Cp). `make weights` extracts the array with `signoff extract` and runs `python3 -m rovsar.model.weights --budget`, which holds each net within 0.5% of the hand estimate from the netlist, turns the weights into the systematic DNL and INL, and holds those to the budgets in specs/sar10.toml |

In cdac_weights.sp each net steps from 0 to VREF in its own 1 ns slot, and the step is read in the middle of the slots before and after the edge. The array is purely capacitive, so it settles in well under a picosecond. The slots are kept short because with the 55 mOhm in series with every MIM the floating top plate drifts in ngspice by about 1e-5 of its voltage per 100 ns, which gave 0.46% on the LSB nets with 100 ns slots.
