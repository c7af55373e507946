* loop antenna: 10 ohm (noiseless) in series with 100 mH, across the input
Rloop   inp loop_mid 10 noisy=0
Lloop   loop_mid inn 100m
