# the measures of the kickback bench's two runs at tt on the sar10 schematic (VDD 1.2 V), copied from the
# runs' logs of `signoff sim signoff/sar10.toml kickback --schematic --corner tt` on the build of the
# working tree at commit 55be7e8 with the bench added, whose comparator had a ready NAND of one stack

[conversion]
done_s = 3.64913e-07
ckc0 = 2.85426e-07
rdy0 = 2.886882e-07
ckc1 = 2.9816e-07
rdy1 = 2.993001e-07
ckc2 = 3.0869e-07
rdy2 = 3.098217e-07
ckc3 = 3.19291e-07
rdy3 = 3.204968e-07
ckc4 = 3.25977e-07
rdy4 = 3.27303e-07
ckc5 = 3.30693e-07
rdy5 = 3.320989e-07
ckc6 = 3.34373e-07
rdy6 = 3.358354e-07
ckc7 = 3.37505e-07
rdy7 = 3.390149e-07
ckc8 = 3.40289e-07
rdy8 = 3.418455e-07
ckc9 = 3.43126e-07
rdy9 = 3.447188e-07
p_reset0 = 0.5980229
p_decide0 = 0.6006361
n_reset0 = 0.5974764
n_decide0 = 0.6001928
p_reset1 = 0.001091915
p_decide1 = 0.003860834
n_reset1 = 0.5975296
n_decide1 = 0.598926
p_reset2 = 0.001091345
p_decide2 = 0.003870942
n_reset2 = 0.299052
n_decide2 = 0.3004074
p_reset3 = 0.001094292
p_decide3 = 0.003646099
n_reset3 = 0.1497945
n_decide3 = 0.1515389
p_reset4 = 0.001093689
p_decide4 = 0.003409671
n_reset4 = 0.07514104
n_decide4 = 0.07698813
p_reset5 = 0.001094767
p_decide5 = 0.00329202
n_reset5 = 0.03769174
n_decide5 = 0.03970106
p_reset6 = 0.001077203
p_decide6 = 0.00323254
n_reset6 = 0.01887106
n_decide6 = 0.02106281
p_reset7 = 0.001053289
p_decide7 = 0.003200555
n_reset7 = 0.009470819
n_decide7 = 0.01173084
p_reset8 = 0.001023666
p_decide8 = 0.003164403
n_reset8 = 0.004814983
n_decide8 = 0.007074427
p_reset9 = 0.001015823
p_decide9 = 0.003119884
n_reset9 = 0.002611355
n_decide9 = 0.004808759
dp_after0 = 1.2
dn_after0 = 0.0
dp_after1 = 0.0
dn_after1 = 1.2
dp_after2 = 0.0
dn_after2 = 1.2
dp_after3 = 0.0
dn_after3 = 1.2
dp_after4 = 0.0
dn_after4 = 1.2
dp_after5 = 0.0
dn_after5 = 1.2
dp_after6 = 0.0
dn_after6 = 1.2
dp_after7 = 0.0
dn_after7 = 1.2
dp_after8 = 0.0
dn_after8 = 1.2
dout9 = 1.2
dout8 = 0.0
dout7 = 0.0
dout6 = 0.0
dout5 = 0.0
dout4 = 0.0
dout3 = 0.0
dout2 = 0.0
dout1 = 0.0
dout0 = 0.0
p_high0 = 0.606267
p_low0 = -0.167413
n_high0 = 0.6018542
n_low0 = 0.5648824
p_high1 = 0.01089463
p_low1 = -0.0337168
n_high1 = 0.6018065
n_low1 = 0.2542634
p_high2 = 0.00895688
p_low2 = -0.0333599
n_high2 = 0.3014675
n_low2 = 0.137476
p_high3 = 0.01058209
p_low3 = -0.0257808
n_high3 = 0.1523789
n_low3 = 0.05502906
p_high4 = 0.008135057
p_low4 = -0.0266969
n_high4 = 0.07778855
n_low4 = 0.01065653
p_high5 = 0.01087773
p_low5 = -0.026738
n_high5 = 0.04035206
n_low5 = -0.0248523
p_high6 = 0.009493553
p_low6 = -0.0270594
n_high6 = 0.02161564
n_low6 = -0.0393063
p_high7 = 0.01100754
p_low7 = -0.0269379
n_high7 = 0.01221261
n_low7 = -0.0410008
p_high8 = 0.01034495
p_low8 = -0.028908
n_high8 = 0.00746295
n_low8 = -0.0235698

[fall]
coupling_p_ff = 2.804405
coupling_n_ff = 2.802526
hold_ohm = 1476.477
stay_drivers_ohm = 568.6376
fall_before = 0.5987045
fall_after = 0.001720422
stay_before = 0.5981572
stay_after = 0.5981577
stay_high = 0.5987606
stay_low = 0.5971762
cs_area = -2.01599e-12
cs_slope_high = 510903900.0
cs_slope_low = -566340000.0
cs_low = -0.0262235
coupling_p_middle_ff = 2.253347
coupling_p_end_ff = 2.07071
