# Amplitude set point moved with the corner

amp_loop compares the peak detector (`PK`, NMOS followers on P and N) with a matched reference
follower (`PR`) whose gate sits at `RG = CT + Vset`. Vset is the drop of a mirrored gm_bias current
across `XrSet`, so the regulated swing is set by Vset and by the difference between the pulsed
and the steady Vgs of the followers.

## What failed

With `XrSet` on rppd, Vset was a constant-gm current times an rppd, which goes as 1/(mu R) and
rises steeply with temperature. The swing came out at 0.52 V differential peak at slow, 0.78 V at
typical and 0.96 V at fast (core bench, code 0), against the 0.7 to 0.9 V window. A testbench that
drives amp_loop with ideal sine tank voltages (0.5 to 1.1 V in 0.1 V steps, CT held at 0.75 V)
gave the following at each corner:

| Corner | Vset, rppd | Swing where PK = PR | Vset needed for 0.8 V |
|---|---|---|---|
| slow | 176 mV | 0.57 V | 261 mV |
| tt | 247 mV | 0.78 V | 254 mV |
| fast | 327 mV | 1.01 V | 250 mV |

The detector itself needs nearly the same Vset at every corner, so the whole spread came from
the PTAT-like set point.

## Fix

`XrSet` is now a kit rhigh (-2300 ppm/K, and high at the wcs corner), which cancels most of the
current's rise. The same testbench then gives Vset of 216, 258 and 275 mV and a swing of 0.66,
0.81 and 0.89 V at slow, tt and fast. Its length was then trimmed to 4.2 um after the first core
run at typical. In the core bench the swing also depends on the code, because the detector's
pulsed Vgs changes with the frequency, and the figures after the fix are in the core results
note.

The swing at slow, code 0, is still under 0.7 V. A set point that is flat over temperature needs
a reference with a smaller temperature coefficient than any single kit resistor gives with the
constant-gm current, for example a sum of a PTAT and a Vgs-based current, and that is open.

## Set point mirror out of headroom

At the crossings the driven set-point bench (`benches/amp_setpoint.sp`, amp_loop and gm_bias with
the tank nodes driven at 5.5 GHz and an amplitude that falls as VG rises) gave 0.68 V at ss,
-40 C and 1.08 V but 0.87 V at ss, -40 C and 1.32 V. The set point followed the supply because
its mirror `XmSet` fed RG = CT + Vset, about 1.1 V at slow where CT is the pair's Vgs, so at
1.08 V the mirror had almost no drain voltage left and its current collapsed. The same cause held
the swing at slow, code 0, down at 0.62 V.

The reference followers now take their gate from CT itself, and Vset is added on their source
side: `XmSet` feeds PR through `XrSet` into the followers' source PS, which sits a Vgs below CT,
so the mirror keeps about 0.5 V. `XmRefSinkSet` sinks the set current as well, so the reference
followers run at the detector's current. With `XrSet` at 3.0 um the driven bench gives 0.82, 0.75
and 0.83 V at tt, slow and fast, and 0.72 to 0.84 V at the five crossings (schematic, CT held at
0.7 V, near the 0.61 to 0.73 V that the core bench shows in oscillation). Under mismatch
(row `setpoint`, 5 samples a corner) it reads 0.722 to 0.843 V.

What is left is the supply dependence of gm_bias itself: its current on the rppd rises 15 % from
1.08 to 1.32 V at tt. Wider or longer PMOS mirror devices (4, 8 um; 1 and 2 um long) left 12 to
14 %, so the cause is on the NMOS side of the beta multiplier, whose drain voltage on `XmN2`
still moves with the supply. It is listed, not mended.
