# outbuf: the input pair kicks its own drains

With 8 um2 of gate, each input device pushed its drain about 0.1 V the wrong way at the start of every edge, above the 1.5 V rail on the side that was about to fall. The gate ramp draws part of the channel charge through the drain (roughly a quarter of Cox W L for a saturated device), and at 300 ps edges that current is comparable to half the tail current. It more than doubles the first-stage lag over its RC of about 60 ps.

Neutralizing capacitors were not tried, because they would add to the 130 fF node. The shape was chosen instead: W = 16 um and L = 0.5 um keep the pair in moderate inversion at 16 uA a side, so its transconductance is high for the charge it moves, and the loads are kept at 6.5 kOhm. The first stage still lags the input crossing by about 150 ps at tt.
