# Ten transistor cycles at ss and the model's inputs, from the loop bench of the clean-clone CI run on
# 215d55d (extracted ring and pump); the transfer is the cp_transfer deck on the same netlists.

vdd = 1.71
lock_vctrl = 0.80055
icp = 1.6291499999999998e-05
resistor = 14071.2
c1 = 6.166634000000001e-11
c2 = 3.96683e-12
kvco = 552087000.0
offset = -1.07167e-11
enabled = 1.997264071883273e-08
errors = [-2.2582982402016711e-10, -2.415262093854701e-10, -2.337581272539382e-10, -2.1362920824745266e-10, -1.8787400198054266e-10, -1.592204078596509e-10, -1.314982880526347e-10, -1.0419710963892435e-10, -8.020107207665327e-11, -5.791056289082571e-11]
free_drift = [0.0, -2.1506774353026957e-13, -1.2139345245747294e-13, -2.637698999444393e-13, -1.917406941328222e-13, -2.916862843018833e-14, 2.2425167886514332e-13, 6.009889405386375e-13, 1.1638236476217405e-12, 1.7444596936479228e-12]

[transfer]
transfer_kick_lo_fc = 11.4849
transfer_kick_mid_fc = 11.4937
transfer_kick_hi_fc = 11.4803
transfer_error_ps_2 = -1499.82
transfer_lo_fc_2 = -25.7141
transfer_mid_fc_2 = -25.9417
transfer_hi_fc_2 = -25.7547
transfer_error_ps_3 = -1000.0
transfer_lo_fc_3 = -18.0324
transfer_mid_fc_3 = -18.1457
transfer_hi_fc_3 = -18.0921
transfer_error_ps_4 = -499.8
transfer_lo_fc_4 = -9.87368
transfer_mid_fc_4 = -9.86419
transfer_hi_fc_4 = -9.8825
transfer_error_ps_5 = -300.3
transfer_lo_fc_5 = -6.09728
transfer_mid_fc_5 = -6.02783
transfer_hi_fc_5 = -6.10746
transfer_error_ps_6 = -199.7
transfer_lo_fc_6 = -4.08369
transfer_mid_fc_6 = -4.01833
transfer_hi_fc_6 = -4.05487
transfer_error_ps_7 = -100.2
transfer_lo_fc_7 = -1.88572
transfer_mid_fc_7 = -1.95946
transfer_hi_fc_7 = -2.05092
transfer_error_ps_8 = -60.7
transfer_lo_fc_8 = -0.912205
transfer_mid_fc_8 = -1.07104
transfer_hi_fc_8 = -1.17694
transfer_error_ps_9 = -30.0
transfer_lo_fc_9 = -0.179085
transfer_mid_fc_9 = -0.395061
transfer_hi_fc_9 = -0.487881
transfer_error_ps_10 = 0.0
transfer_lo_fc_10 = 0.572362
transfer_mid_fc_10 = 0.330109
transfer_hi_fc_10 = 0.261048
transfer_error_ps_11 = 30.0
transfer_lo_fc_11 = 1.30227
transfer_mid_fc_11 = 1.0955
transfer_hi_fc_11 = 1.0684
transfer_error_ps_12 = 60.7
transfer_lo_fc_12 = 2.01182
transfer_mid_fc_12 = 1.89165
transfer_hi_fc_12 = 1.9212
transfer_error_ps_13 = 100.7
transfer_lo_fc_13 = 2.86134
transfer_mid_fc_13 = 2.89155
transfer_hi_fc_13 = 3.00439
transfer_error_ps_14 = 200.4
transfer_lo_fc_14 = 4.70841
transfer_mid_fc_14 = 5.02805
transfer_hi_fc_14 = 5.26441
transfer_error_ps_15 = 299.7
transfer_lo_fc_15 = 6.33652
transfer_mid_fc_15 = 6.70793
transfer_hi_fc_15 = 6.99374
transfer_error_ps_16 = 499.8
transfer_lo_fc_16 = 9.43896
transfer_mid_fc_16 = 9.87279
transfer_hi_fc_16 = 10.1426
transfer_error_ps_17 = 1000.3
transfer_lo_fc_17 = 17.1511
transfer_mid_fc_17 = 17.7333
transfer_hi_fc_17 = 17.9771
transfer_error_ps_18 = 1500.5
transfer_lo_fc_18 = 25.0018
transfer_mid_fc_18 = 25.856
transfer_hi_fc_18 = 26.077
