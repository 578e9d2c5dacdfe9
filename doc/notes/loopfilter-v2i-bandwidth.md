# Loop filter V-to-I bandwidth at the low end

With a 5 uA amplifier tail, the fine current into twelve cell-sized tails reached only 25 MHz of bandwidth at vctrl = 0.45 V (50 MHz and more above 0.6 V). Part of it was the sense loop at about 50 MHz, which a 10 uA tail raises to about 100 MHz with 6 % peaking, and that gives 30 MHz at 0.45 V. The rest is the diode pole, since at 0.45 V only 2.5 uA flows into about 330 fF of fine gates. A 15 uA tail gave 33 MHz but 60 % peaking on the sense node, so we kept 10 uA. The low end therefore stays near 30 MHz at tt and 23 MHz at ss with resistors high, which is still nine and seven times the 3.3 MHz loop bandwidth. Seen in scratch AC runs and in the loopfilter testbench at tt, ss and ff.
