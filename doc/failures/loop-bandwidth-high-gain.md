# Loop bandwidth over 4 MHz on the changed ring

The changed ring's fine tune is steeper than the plan's budget, and the blocks bench fitted Kv/f of 0.50 to 0.64 per
volt at the lock points (model, blocks bench at tt and ff_cold). With the first loop's filter (50 kohm, 13 pF,
0.52 pF) the bandwidth came out at 6.24 and 5.96 MHz at 400 and 500 MHz at tt. A 25 kohm filter with 20 pF and
0.8 pF still gave 4.35 MHz at 400 MHz at ff_cold. The filter is now 22 kohm, 20 pF and 0.8 pF, chosen with the
linear loop model, and the rows pass at every corner except 650 MHz at ss_hot (0.86 MHz, where Kv/f falls to 0.16
per volt near the top of vtune), which stays pending (CI rehearsal at 55cb28a).
