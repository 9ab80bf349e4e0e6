# neighbouring decisions differ by at least 25%, so a decision index off by one misses the 10% tolerance
rms_v = [0.30e-3, 0.50e-3, 0.35e-3, 0.60e-3, 0.40e-3, 0.55e-3, 0.32e-3, 0.45e-3, 0.58e-3, 0.38e-3]
