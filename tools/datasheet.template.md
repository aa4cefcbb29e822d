# miyu-strobe datasheet

@generated@

miyu-strobe is a DLL-based strobe timing generator for a DRAM PHY, designed on the ASAP7 predictive FinFET kit at
0.7 V +-5% and -40 to 125 C. It takes a differential clock of 1.6 to 3.2 GHz and returns a copy shifted by any of
128 codes per cycle, 2.44 ps apart at 3.2 GHz. An eight-stage differential delay line is held at 180 degrees by two
modified XOR detectors and one fully differential charge pump with common-mode feedback. Its sixteen phases feed two
common-gate buffered mux trees, a 3-bit current-steering interpolator and a CML-to-CMOS output buffer. The logic
strobe_ctrl, clocked at a quarter of the reference by a TSPC divider, searches the bands, sets the pump current from
an on-chip RC measurement, flags lock and moves the code without glitches.

The analog blocks are pre-layout. Every figure below comes from ngspice on the schematic with estimated wire loads,
from the real-number model fitted to schematic block benches at the same corner, or, for the logic, from its own
benches and its routed layout, as each row's run column says.

## Block diagram

@section architecture Block diagram@

## Changes from the original

The design follows the 100 MHz timing generator for impulse radio of Wu and Tsao (A 100MHz Timing Generator for
Impulse Radio Applications, sections II to V), which was built in 0.35 um CMOS at 3 V.

| Item | Original | miyu-strobe | Reason |
|---|---|---|---|
| reference | 100 MHz | 1.6 to 3.2 GHz | DRAM PHY strobe |
| phase spacing | 625 ps | 19.5 ps at 3.2 GHz | sixteen phases of a period 32 times shorter |
| interpolator | 5 bits, 32 steps | 3 bits, 8 steps | the phase spacing already equals the original's resolution, so 8 steps give 2.44 ps |
| code | 9 bits | 7 bits, 128 codes a cycle | 16 phases times 8 steps |
| delay range | one range | six switched-load bands and a band search | FinFET corners spread the line's delay by more than one control range covers |
| pump current | fixed | trimmed per band from an RC count against the reference | the band's delay gain varies, and the trim holds the loop bandwidth near fref/35 |
| logic | none on chip | strobe_ctrl: sequencer, band search, trim, lock and loss, registers, glitch-free code update | start-up and calibration without a host |

## Ports

@section architecture Ports@

## Registers

@section architecture Registers@

## Modes

| Mode | Set by | Behaviour |
|---|---|---|
| idle | reset, or MODE.enable low | pump held by force_slow and force_fast, applied code 0 |
| search | MODE.enable set | band search, RC count and trim, release, lock after LOCK_COUNT in-window samples |
| band override | MODE[1], MODE[4:2] | only the band of MODE.band is tested |
| trim override | MODE[5], TRIM_OVERRIDE | the trim register replaces the RC-derived trim |
| relock | MODE[6] | a loss of lock starts a new search and RC count |
| track start | MODE[7] | band of MODE.band and TRIM_OVERRIDE applied at once, pump released without forcing |

## Performance

@run@

@rows@

The random jitter row is an estimate from .noise at the cycle's bias points and simulated charge-kick
sensitivities. The kit's model cards carry an empty noise section, so its flicker share comes from the default
flicker coefficients of the kit's BSIM-CMG model code, not from a measured FinFET; the budget bench prints the
figure again with that share ten times its default (rj_flicker_x10_ps).

## Unmet rows and open items

@unmet@

## Plots

@plots@
