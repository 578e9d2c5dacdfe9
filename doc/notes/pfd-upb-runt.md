# pfd: upb did not switch with a small predriver

Trimming the upb predriver PMOS to 0.64 µm behind a 0.42 µm pass gate cut the vdd_quiet current by 6 µA, which looked like a saving. In fact upb no longer went low at all. The pass gate was too slow to pull the predriver input down within one overlap pulse, and the watchdog, which watches upb and dnb, stopped seeing any activity. The bench only measured up and dn at that time.

The pass gate is now 0.84 µm and the upb predriver matches the up predriver. The bench reports up_upb_skew_set_ps and up_upb_skew_reset_ps from the lock case, which read -0.5 and -27 ps at tt.
