name = "sar10"
resolution_bits = 10
sample_rate_hz = 100e3

[supply
vdda_v = 1.2
