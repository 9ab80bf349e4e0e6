# the measures of the carry bench's two back-to-back runs at tt on the sar10 schematic (VDD 1.2 V), copied from
# the runs' logs of `signoff sim signoff/sar10.toml carry --schematic --corner tt` on the build of commit ad9c2e9
# with the bench added; conversion 0 of each run repeats its first input and is dropped, and the schedule is
# the one that the bench took from the sizing record

[schedule]
period_ns = 357.0
first_clk_ns = 35.1
conversion_ns = 344.56249

[part_0]
inputs = ["t256_m1p00", "t256_m0p75", "t256_m0p50", "t256_m0p25", "t256_p0p00", "t256_p0p25", "t256_p0p50", "t256_p0p75", "t256_p1p00", "t512_m1p00", "t512_m0p75", "t512_m0p50", "t512_m0p25", "t512_p0p00"]
inputs_mv = [-599.034172, -598.451454, -597.868736, -597.286018, -596.7033, -596.120582, -595.537864, -594.955146, -594.372428, -2.330872, -1.748154, -1.165436, -0.582718, 0.0]

[part_0.values]
sample_0 = 3.530899e-08
ckc_first_0 = 2.86508e-07
ckc_second_0 = 2.97504e-07
done_0 = 3.65306e-07
first_p_0 = 0.2986703
first_n_0 = 0.8969244
second_p_0 = 0.2986939
second_n_0 = 0.3002466
dout9_0 = 0.0
dout8_0 = 0.0
dout7_0 = 1.2
dout6_0 = 1.2
dout5_0 = 1.2
dout4_0 = 1.2
dout3_0 = 1.2
dout2_0 = 1.2
dout1_0 = 1.2
dout0_0 = 1.2
sample_1 = 3.92321e-07
ckc_first_1 = 6.43521e-07
ckc_second_1 = 6.54468e-07
done_1 = 7.22244e-07
first_p_1 = 0.2986652
first_n_1 = 0.8969178
second_p_1 = 0.2986832
second_n_1 = 0.3002489
dout9_1 = 0.0
dout8_1 = 0.0
dout7_1 = 1.2
dout6_1 = 1.2
dout5_1 = 1.2
dout4_1 = 1.2
dout3_1 = 1.2
dout2_1 = 1.2
dout1_1 = 1.2
dout0_1 = 1.2
sample_2 = 7.49321e-07
ckc_first_2 = 1.000521e-06
ckc_second_2 = 1.011467e-06
done_2 = 1.079333e-06
first_p_2 = 0.2989555
first_n_2 = 0.8966254
second_p_2 = 0.2991295
second_n_2 = 0.3000971
dout9_2 = 0.0
dout8_2 = 0.0
dout7_2 = 1.2
dout6_2 = 1.2
dout5_2 = 1.2
dout4_2 = 1.2
dout3_2 = 1.2
dout2_2 = 1.2
dout1_2 = 1.2
dout0_2 = 1.2
sample_3 = 1.106321e-06
ckc_first_3 = 1.357521e-06
ckc_second_3 = 1.368467e-06
done_3 = 1.4363e-06
first_p_3 = 0.2992465
first_n_3 = 0.8963344
second_p_3 = 0.2994196
second_n_3 = 0.2998047
dout9_3 = 0.0
dout8_3 = 1.2
dout7_3 = 0.0
dout6_3 = 0.0
dout5_3 = 0.0
dout4_3 = 0.0
dout3_3 = 0.0
dout2_3 = 0.0
dout1_3 = 0.0
dout0_3 = 0.0
sample_4 = 1.463321e-06
ckc_first_4 = 1.714521e-06
ckc_second_4 = 1.725464e-06
done_4 = 1.793225e-06
first_p_4 = 0.2995372
first_n_4 = 0.8960436
second_p_4 = 0.2995563
second_n_4 = 0.2993765
dout9_4 = 0.0
dout8_4 = 1.2
dout7_4 = 0.0
dout6_4 = 0.0
dout5_4 = 0.0
dout4_4 = 0.0
dout3_4 = 0.0
dout2_4 = 0.0
dout1_4 = 0.0
dout0_4 = 0.0
sample_5 = 1.820321e-06
ckc_first_5 = 2.071521e-06
ckc_second_5 = 2.082464e-06
done_5 = 2.150254e-06
first_p_5 = 0.2998282
first_n_5 = 0.8957527
second_p_5 = 0.2998473
second_n_5 = 0.299085
dout9_5 = 0.0
dout8_5 = 1.2
dout7_5 = 0.0
dout6_5 = 0.0
dout5_5 = 0.0
dout4_5 = 0.0
dout3_5 = 0.0
dout2_5 = 0.0
dout1_5 = 0.0
dout0_5 = 0.0
sample_6 = 2.177321e-06
ckc_first_6 = 2.42852e-06
ckc_second_6 = 2.439462e-06
done_6 = 2.507314e-06
first_p_6 = 0.3001198
first_n_6 = 0.8954631
second_p_6 = 0.300138
second_n_6 = 0.2987924
dout9_6 = 0.0
dout8_6 = 1.2
dout7_6 = 0.0
dout6_6 = 0.0
dout5_6 = 0.0
dout4_6 = 0.0
dout3_6 = 0.0
dout2_6 = 0.0
dout1_6 = 0.0
dout0_6 = 0.0
sample_7 = 2.534321e-06
ckc_first_7 = 2.78552e-06
ckc_second_7 = 2.796462e-06
done_7 = 2.864326e-06
first_p_7 = 0.3004107
first_n_7 = 0.895172
second_p_7 = 0.300429
second_n_7 = 0.2985008
dout9_7 = 0.0
dout8_7 = 1.2
dout7_7 = 0.0
dout6_7 = 0.0
dout5_7 = 0.0
dout4_7 = 0.0
dout3_7 = 0.0
dout2_7 = 0.0
dout1_7 = 0.0
dout0_7 = 1.2
sample_8 = 2.891321e-06
ckc_first_8 = 3.14252e-06
ckc_second_8 = 3.153461e-06
done_8 = 3.221299e-06
first_p_8 = 0.3007017
first_n_8 = 0.894881
second_p_8 = 0.3007198
second_n_8 = 0.2982087
dout9_8 = 0.0
dout8_8 = 1.2
dout7_8 = 0.0
dout6_8 = 0.0
dout5_8 = 0.0
dout4_8 = 0.0
dout3_8 = 0.0
dout2_8 = 0.0
dout1_8 = 0.0
dout0_8 = 1.2
sample_9 = 3.248321e-06
ckc_first_9 = 3.49952e-06
ckc_second_9 = 3.510461e-06
done_9 = 3.578387e-06
first_p_9 = 0.3009927
first_n_9 = 0.89459
second_p_9 = 0.3010108
second_n_9 = 0.2979172
dout9_9 = 0.0
dout8_9 = 1.2
dout7_9 = 0.0
dout6_9 = 0.0
dout5_9 = 0.0
dout4_9 = 0.0
dout3_9 = 0.0
dout2_9 = 0.0
dout1_9 = 0.0
dout0_9 = 1.2
sample_10 = 3.605321e-06
ckc_first_10 = 3.85652e-06
ckc_second_10 = 3.869131e-06
done_10 = 3.936172e-06
first_p_10 = 0.5965732
first_n_10 = 0.5989014
second_p_10 = 0.5966383
second_n_10 = 0.001991335
dout9_10 = 0.0
dout8_10 = 1.2
dout7_10 = 1.2
dout6_10 = 1.2
dout5_10 = 1.2
dout4_10 = 1.2
dout3_10 = 1.2
dout2_10 = 1.2
dout1_10 = 1.2
dout0_10 = 1.2
sample_11 = 3.962321e-06
ckc_first_11 = 4.213521e-06
ckc_second_11 = 4.226132e-06
done_11 = 4.293148e-06
first_p_11 = 0.5968651
first_n_11 = 0.5986109
second_p_11 = 0.5969289
second_n_11 = 0.001698778
dout9_11 = 0.0
dout8_11 = 1.2
dout7_11 = 1.2
dout6_11 = 1.2
dout5_11 = 1.2
dout4_11 = 1.2
dout3_11 = 1.2
dout2_11 = 1.2
dout1_11 = 1.2
dout0_11 = 1.2
sample_12 = 4.319321e-06
ckc_first_12 = 4.570521e-06
ckc_second_12 = 4.583232e-06
done_12 = 4.650247e-06
first_p_12 = 0.5971561
first_n_12 = 0.5983199
second_p_12 = 0.5972179
second_n_12 = 0.001416951
dout9_12 = 0.0
dout8_12 = 1.2
dout7_12 = 1.2
dout6_12 = 1.2
dout5_12 = 1.2
dout4_12 = 1.2
dout3_12 = 1.2
dout2_12 = 1.2
dout1_12 = 1.2
dout0_12 = 1.2
sample_13 = 4.676321e-06
ckc_first_13 = 4.927521e-06
ckc_second_13 = 4.940331e-06
done_13 = 5.007352e-06
first_p_13 = 0.5974471
first_n_13 = 0.5980289
second_p_13 = 0.5975116
second_n_13 = 0.001118696
dout9_13 = 0.0
dout8_13 = 1.2
dout7_13 = 1.2
dout6_13 = 1.2
dout5_13 = 1.2
dout4_13 = 1.2
dout3_13 = 1.2
dout2_13 = 1.2
dout1_13 = 1.2
dout0_13 = 1.2
sample_14 = 5.033321e-06
ckc_first_14 = 5.28452e-06
ckc_second_14 = 5.29743e-06
done_14 = 5.364407e-06
first_p_14 = 0.5977373
first_n_14 = 0.5977371
second_p_14 = 0.0008424777
second_n_14 = 0.5977991
dout9_14 = 1.2
dout8_14 = 0.0
dout7_14 = 0.0
dout6_14 = 0.0
dout5_14 = 0.0
dout4_14 = 0.0
dout3_14 = 0.0
dout2_14 = 0.0
dout1_14 = 0.0
dout0_14 = 0.0

[part_1]
inputs = ["t512_p0p25", "t512_p0p50", "t512_p0p75", "t512_p1p00", "t768_m1p00", "t768_m0p75", "t768_m0p50", "t768_m0p25", "t768_p0p00", "t768_p0p25", "t768_p0p50", "t768_p0p75", "t768_p1p00"]
inputs_mv = [0.582718, 1.165436, 1.748154, 2.330872, 594.37183, 594.954548, 595.537266, 596.119982, 596.7027, 597.285418, 597.868134, 598.450852, 599.03357]

[part_1.values]
sample_0 = 3.530899e-08
ckc_first_0 = 2.86508e-07
ckc_second_0 = 2.99255e-07
done_0 = 3.66302e-07
first_p_0 = 0.5980334
first_n_0 = 0.5974514
second_p_0 = 0.001099339
second_n_0 = 0.5975071
dout9_0 = 1.2
dout8_0 = 0.0
dout7_0 = 0.0
dout6_0 = 0.0
dout5_0 = 0.0
dout4_0 = 0.0
dout3_0 = 0.0
dout2_0 = 0.0
dout1_0 = 0.0
dout0_0 = 0.0
sample_1 = 3.92321e-07
ckc_first_1 = 6.43521e-07
ckc_second_1 = 6.56331e-07
done_1 = 7.23356e-07
first_p_1 = 0.5980282
first_n_1 = 0.5974464
second_p_1 = 0.001119176
second_n_1 = 0.5975117
dout9_1 = 1.2
dout8_1 = 0.0
dout7_1 = 0.0
dout6_1 = 0.0
dout5_1 = 0.0
dout4_1 = 0.0
dout3_1 = 0.0
dout2_1 = 0.0
dout1_1 = 0.0
dout0_1 = 0.0
sample_2 = 7.49321e-07
ckc_first_2 = 1.000521e-06
ckc_second_2 = 1.013232e-06
done_2 = 1.080269e-06
first_p_2 = 0.5983199
first_n_2 = 0.5971561
second_p_2 = 0.001416919
second_n_2 = 0.5972179
dout9_2 = 1.2
dout8_2 = 0.0
dout7_2 = 0.0
dout6_2 = 0.0
dout5_2 = 0.0
dout4_2 = 0.0
dout3_2 = 0.0
dout2_2 = 0.0
dout1_2 = 0.0
dout0_2 = 0.0
sample_3 = 1.106321e-06
ckc_first_3 = 1.357521e-06
ckc_second_3 = 1.370132e-06
done_3 = 1.437079e-06
first_p_3 = 0.5986108
first_n_3 = 0.5968651
second_p_3 = 0.001698761
second_n_3 = 0.5969289
dout9_3 = 1.2
dout8_3 = 0.0
dout7_3 = 0.0
dout6_3 = 0.0
dout5_3 = 0.0
dout4_3 = 0.0
dout3_3 = 0.0
dout2_3 = 0.0
dout1_3 = 0.0
dout0_3 = 0.0
sample_4 = 1.463321e-06
ckc_first_4 = 1.714521e-06
ckc_second_4 = 1.727132e-06
done_4 = 1.794116e-06
first_p_4 = 0.5989019
first_n_4 = 0.5965741
second_p_4 = 0.001989928
second_n_4 = 0.596638
dout9_4 = 1.2
dout8_4 = 0.0
dout7_4 = 0.0
dout6_4 = 0.0
dout5_4 = 0.0
dout4_4 = 0.0
dout3_4 = 0.0
dout2_4 = 0.0
dout1_4 = 0.0
dout0_4 = 1.2
sample_5 = 1.820321e-06
ckc_first_5 = 2.071521e-06
ckc_second_5 = 2.082464e-06
done_5 = 2.150347e-06
first_p_5 = 0.8945881
first_n_5 = 0.3009926
second_p_5 = 0.2979182
second_n_5 = 0.3010116
dout9_5 = 1.2
dout8_5 = 0.0
dout7_5 = 1.2
dout6_5 = 1.2
dout5_5 = 1.2
dout4_5 = 1.2
dout3_5 = 1.2
dout2_5 = 1.2
dout1_5 = 1.2
dout0_5 = 0.0
sample_6 = 2.177321e-06
ckc_first_6 = 2.42852e-06
ckc_second_6 = 2.439461e-06
done_6 = 2.50738e-06
first_p_6 = 0.8948808
first_n_6 = 0.300702
second_p_6 = 0.2982084
second_n_6 = 0.3007202
dout9_6 = 1.2
dout8_6 = 0.0
dout7_6 = 1.2
dout6_6 = 1.2
dout5_6 = 1.2
dout4_6 = 1.2
dout3_6 = 1.2
dout2_6 = 1.2
dout1_6 = 1.2
dout0_6 = 0.0
sample_7 = 2.534321e-06
ckc_first_7 = 2.78552e-06
ckc_second_7 = 2.796462e-06
done_7 = 2.864298e-06
first_p_7 = 0.8951718
first_n_7 = 0.3004111
second_p_7 = 0.2985005
second_n_7 = 0.3004293
dout9_7 = 1.2
dout8_7 = 0.0
dout7_7 = 1.2
dout6_7 = 1.2
dout5_7 = 1.2
dout4_7 = 1.2
dout3_7 = 1.2
dout2_7 = 1.2
dout1_7 = 1.2
dout0_7 = 1.2
sample_8 = 2.891321e-06
ckc_first_8 = 3.14252e-06
ckc_second_8 = 3.153462e-06
done_8 = 3.221213e-06
first_p_8 = 0.8954627
first_n_8 = 0.3001201
second_p_8 = 0.2987921
second_n_8 = 0.3001383
dout9_8 = 1.2
dout8_8 = 0.0
dout7_8 = 1.2
dout6_8 = 1.2
dout5_8 = 1.2
dout4_8 = 1.2
dout3_8 = 1.2
dout2_8 = 1.2
dout1_8 = 1.2
dout0_8 = 1.2
sample_9 = 3.248321e-06
ckc_first_9 = 3.49952e-06
ckc_second_9 = 3.510463e-06
done_9 = 3.578267e-06
first_p_9 = 0.8957537
first_n_9 = 0.2998291
second_p_9 = 0.2990841
second_n_9 = 0.2998475
dout9_9 = 1.2
dout8_9 = 0.0
dout7_9 = 1.2
dout6_9 = 1.2
dout5_9 = 1.2
dout4_9 = 1.2
dout3_9 = 1.2
dout2_9 = 1.2
dout1_9 = 1.2
dout0_9 = 1.2
sample_10 = 3.605321e-06
ckc_first_10 = 3.85652e-06
ckc_second_10 = 3.867463e-06
done_10 = 3.935076e-06
first_p_10 = 0.8960448
first_n_10 = 0.2995382
second_p_10 = 0.2993757
second_n_10 = 0.2995565
dout9_10 = 1.2
dout8_10 = 0.0
dout7_10 = 1.2
dout6_10 = 1.2
dout5_10 = 1.2
dout4_10 = 1.2
dout3_10 = 1.2
dout2_10 = 1.2
dout1_10 = 1.2
dout0_10 = 1.2
sample_11 = 3.962321e-06
ckc_first_11 = 4.213521e-06
ckc_second_11 = 4.224465e-06
done_11 = 4.292302e-06
first_p_11 = 0.8963344
first_n_11 = 0.2992466
second_p_11 = 0.2996683
second_n_11 = 0.2992658
dout9_11 = 1.2
dout8_11 = 1.2
dout7_11 = 0.0
dout6_11 = 0.0
dout5_11 = 0.0
dout4_11 = 0.0
dout3_11 = 0.0
dout2_11 = 0.0
dout1_11 = 0.0
dout0_11 = 0.0
sample_12 = 4.319321e-06
ckc_first_12 = 4.570521e-06
ckc_second_12 = 4.581467e-06
done_12 = 4.649152e-06
first_p_12 = 0.8966251
first_n_12 = 0.2989558
second_p_12 = 0.3000969
second_n_12 = 0.2991299
dout9_12 = 1.2
dout8_12 = 1.2
dout7_12 = 0.0
dout6_12 = 0.0
dout5_12 = 0.0
dout4_12 = 0.0
dout3_12 = 0.0
dout2_12 = 0.0
dout1_12 = 0.0
dout0_12 = 0.0
sample_13 = 4.676321e-06
ckc_first_13 = 4.927521e-06
ckc_second_13 = 4.938468e-06
done_13 = 5.006163e-06
first_p_13 = 0.8969161
first_n_13 = 0.2986649
second_p_13 = 0.3003408
second_n_13 = 0.298786
dout9_13 = 1.2
dout8_13 = 1.2
dout7_13 = 0.0
dout6_13 = 0.0
dout5_13 = 0.0
dout4_13 = 0.0
dout3_13 = 0.0
dout2_13 = 0.0
dout1_13 = 0.0
dout0_13 = 0.0
