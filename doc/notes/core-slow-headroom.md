# Slow corner short of current at code 0

The first slow run of the core bench (24 um pair, 60 um top source) held code 0 at only 0.52 V
differential peak with VG at 0.09 V, so the OTA was asking for the full current and the top
source had none left. The pair needed 0.85 V of Vgs for its current at -40 C, which left the top
source about 0.23 V of headroom at 1.08 V. The start-up margin gm/2 - gds/2 over the tank loss
was 1.35, under the 1.5 required.

The pair went to 32 um and the top source to 90 um. The pair's Vgs at full current stayed near
0.86 V at slow while it carries 45 % more current, and the margin rose to 1.88 at slow and 2.38
at typical. The larger top source raised the power-up overshoot (see the stress note). The swing at slow,
code 0, is now 0.65 V, which is set by the amplitude set point rather than by headroom (VG sits
at 0.19 V, so there is current in reserve).

The margin is computed by the post from a replica of the pair and the top source in the bench
(gm and gds by 5 mV steps at the replica's operating point) and an estimated loss: the coil at
the measured code 0 frequency, the two 500 ohm feeds through a coupling ratio of 0.78 and 0.1 mS
for the bank. It is an estimate that rests on those terms, not a measured tank loss.
