# Design failures

Each entry gives the run that showed the fault, its cause and the fix. Runs named "bring-up" are `make bringup`
with the listed blocks as behavioural models (benches/bringup/) at tt_0p70v_25c and 3.2 GHz; the loop core there
carries the line, bias, detectors and pump without the selector and without the detector dummies.

## Loop bring-up

**Behavioural models failed the operating point.** Bring-up with all four loop blocks behavioural. The band and
force expressions divided by v(vdd), which is zero during gmin stepping, and the delay cell's state node was
singular. Fix: constant thresholds in the models and a 1 Gohm leak on the state node. The behavioural loop then
locked from -31 degrees to 0.09 degrees in 60 cycles.

**Band 1 could not reach 3.2 GHz.** Bring-up with the transistor line (delay_cell and bias_vi swapped together,
since the behavioural bias does not fit the transistor cell's vbn and vbp). The loop locked at vd = -0.55 V, beyond
the pump's output range, because band 1 is too fast at 3.2 GHz. Fix: the preset takes band 2.

**The detector added a systematic phase error.** Bring-up with the transistor line and xor_detector, behavioural
pump. The loop settled at +3.4 degrees (3.0 ps). Tap4 drives two detector inputs in the bring-up core, which has
no dummies, and tap3 to tap4 read 0.9 ps longer than the other stages. The full strobe puts one a and one b
detector input on every tap.

**The preset control was lost at the first cycle.** Bring-up with every loop block in transistors. The pump's
integrator started from an operating point with the clock static, where both detectors are false and the two
summing nodes sit 0.35 V apart; when the run started the integrator pulled vd from 0.25 V to near lock within two
cycles, so the run began 2.6 degrees from lock. Fix: the preset sets the two summing nodes to their common level
as well as vcp and vcn, as the pump leaves them in hold.
