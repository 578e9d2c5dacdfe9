# Pump: servo slow to follow vctrl

With 5 uA tails in the servo amplifier and 1 pF of Miller capacitance, replica_mid still lagged a 50 mV vctrl step by 20 mV after 3 ns and took about 40 ns to settle. While it lags, the sink no longer matches the source and the dump amplifier takes the difference. The servo now has 10 uA tails, 0.5 pF and 5 kOhm, which gives a time constant of about 4 ns at 0.85 V and 10 to 15 ns at the ends of the range, where only one input pair conducts.
