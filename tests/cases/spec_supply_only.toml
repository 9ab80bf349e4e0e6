name = "sar10"
resolution_bits = 10
sample_rate_hz = 100e3

[supply]
vdda_v = 1.2
vdda_min_v = 1.08
vdda_max_v = 1.32
vref_v = 1.2
vref_min_v = 1.08
vref_max_v = 1.32
