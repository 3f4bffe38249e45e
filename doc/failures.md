# Design failures

Each entry is a failure met while the column was designed, with its cause and its fix.

## Bench photodiode acted as a negative capacitance

The well's charge was first written as `ddt(q(v))` inside a B-source. ngspice evaluates that derivative
explicitly, so the well behaved as a negative capacitance and the fill drove `pd` to kilovolts. The well
now gives q(v) as a voltage, a 1 fF capacitor takes its derivative through a 0 V sense source, and an
F-source copies that current onto `pd`.

## Transfer gate's junction on the photodiode side took the charge

With the kit's default source area on TG's photodiode side, a 0.25 fF floating junction took the whole
fill and the conversion gain read 81 uV/e- instead of about 150. The pinned well is the transfer gate's
source, so there is no n+ diffusion there: TG now has `as=0 ps=0` on that side.

## FD level depended on the time step

ngspice's default charge tolerance of 10 fC is far above the charges on a 1 fF sense node. FD after reset
moved between 0.16 and 0.25 V from line to line with the step, and the conversion gain between 51 and 170
uV/e-. Every simulation now runs with `chgtol=1e-18 trtol=1` (the `[spice]` options of the
configuration), which agrees with a 0.2 ns fixed-step run within 1.5%.

## Mirror units copied the wrong current

A W = 4 um, nf = 1 unit copied 1.115 uA from a W = 8 um, nf = 2 reference, and a single W = 32 um device
gave 5.85 uA where 8 uA was meant, because the kit's models bin on width and finger count. Every current
source is now built from parallel instances of the exact W = 4 um, L = 1 um unit.

## Lag from the previous line

A lit first line left charge that spilled back into the well and was transferred in the next dark line,
which lowered the measured gain from 138 to 119 uV/e-. Benches now start with a dark warm-up line.

## Transfer-gate leakage at ff_hot

At ff_hot about 6 to 12 pA leak from the well into FD through the off transfer gate, so an early fill
lost 60 electrons before TG. The fill now ends just before TG, and every step is measured from before
the fill.

## xschem dropped a second port on one net

With `ibias` and `vbp` on the same net, xschem exported only one of the two ports. The column source joins
them through a 1/0.15 um nfet (Mpass) with its gate on VDD, which drops 7 mV at 2 uA.

## OTA tail out of headroom at ss_cold

With a pfet_01v8 input pair at VCM = 0.5 V, the tail node sat at 1.495 V with VDD at 1.62 V and the tail
source was in triode. The pair is now pfet_01v8_lvt with its body on its source, which puts the tail node
near 1.0 V.

## OTA models refused long multi-finger nfets

An nfet with nf > 1 and L of 2 to 4 um fell into a model bin with a negative Pclm, which ngspice treats as
fatal. The folding sinks use 2/4 um units with nf = 1.

## OTA gain of 56 to 58 dB at the hot corners

A 0.5 um input pair loaded the folding node and the NMOS cascodes were close to triode. The pair went to
L = 1 um, W = 80 um, the NMOS cascodes to 8/1 um, and the folding node was lowered (Mds). Gain is about
71 dB. The larger pair cost speed (loop crossover 0.695 MHz at ss_hot, tau 229 ns), so the tail went from
10 to 12 units (0.815 MHz, tau 195 ns).

## Loop bench constants

`pi` is not defined inside `.param` expressions, so the loop bench stopped at parse time. It uses a
numeric constant.
