# Noise estimate

Written by `make noise` (benches/noise_estimate.py) from `signoff sim records/noise.toml noise pd --corner tt --samples 0 -j 2 --out build/records/noise`, at commit ee20133, on 2026-12-23. Edit the script or the bench, not this file.

This is an estimate from .noise, not a simulation of noise in the running circuit: ngspice has no periodic noise analysis and its devices make no noise in a transient. Every density below comes from .noise at a DC operating point, or from a transient without noise, and the formulas and assumptions that turn it into the noise of the locked pair are given with it.

The equivalent input noise is **1.06 aF rms** in a read-out band from 1 Hz to 1000 Hz, typical corner, extracted core. It is the residual phase noise (634 urad, 36.3 mdeg rms) over the sensitivity.

| Contribution | urad rms | mdeg rms | aF rms |
|---|---|---|---|
| Tank currents' low-frequency noise, pushing the two frequencies apart | 611 | 35 | 1.02 |
| Multiplier and followers at VPH, low frequency (no LO switching) | 167 | 9.55 | 0.278 |
| Detector tank, white noise at the carrier, locked | 5.54 | 0.317 | 0.00922 |
| Reference tank, white noise at the carrier, locked | 5.54 | 0.317 | 0.00922 |
| Multiplier gm stage on the detector, at the carrier | 0.377 | 0.0216 | 0.000628 |
| Multiplier gm stage on the reference, at the carrier | 0.377 | 0.0216 | 0.000628 |
| Total (sum of powers) | 634 | 36.3 | 1.06 |

## How each part is made

**Tanks.** The noise bench (`benches/noise.sp`) holds the extracted ilo_pair with both inductors, both
injection networks on their 50 ohm sources, the multiplier, the followers and beta_ref, at code 32 in sense
mode. Each tank is shorted differentially by a noiseless probe, so its short-circuit current is the tank's
Norton noise current and the cross-coupled pair's differential loop is open. At the carrier (the bench's
f0 parameter, within a few MHz of the measured frequency) the detector's density is 35 pA^2/Hz and
the reference's 35. It counts the inductor's series resistance,
the pair, the injection devices with their network and the source's 50 ohm, the bank switches and every
other device that reaches the tank (table below). The pair's share at balance (17.1 pA^2/Hz) is
scaled for its switching by min(1, 4 I / (pi A gm)) = 0.517, with the tail current I = 0.527 mA
and gm = 2.38 mS a device, both at the operating point: both devices conduct only near the zero
crossings, where a noise current moves the phase most, and at the swing that a current-limited pair sets
this gives the pair gamma times the tank's own loss. The tail's drain noise at twice the carrier (a replica
of the tail at its own bias, 79.2 pA^2/Hz) is added as 14.3 pA^2/Hz, the quadrature part that a
hard-switched pair mixes onto the carrier, 16 / (9 pi^2) of it. All of it is assumed to reach the pair,
although the tail node's capacitance shunts part of it at twice the carrier, so this term is an upper
figure. The detector's tank then sees 41 pA^2/Hz. The injection devices and bank switches are
counted at their operating point, as if stationary.

**Phase.** A parallel tank of differential capacitance C and peak differential amplitude A, driven by a
differential noise current of one-sided density S_i, has the free-running phase noise S_i / (2 C^2 A^2
(2 pi f)^2). Injection locking with the lock range f_L at the centre of the Adler range high-passes it at
f_L, so inside the read-out band it is flat at S_i / (2 C^2 A^2 (2 pi f_L)^2), here 3.07e-14 rad^2/Hz
for the detector. C = 224.9 fF is the capacitance that resonates 1.70 nH
(`netlist/ind_diff.spice`) at the bench's free-running frequency 8139.5 MHz, A is half the free-running
swing of 1087 mVpp from the same run, and f_L = 33.645 MHz is the sense bench's lock range at tt
(`doc/lock_range.md`, commit 8872bbf, K over the phase slope at the centre). The two oscillators' noise is
uncorrelated and adds in power. The injection tone's own phase noise reaches both oscillators alike and,
with equal lock ranges, cancels in the residual inside the band. The multiplier at quadrature does not see
amplitude noise to first order.

**Pushing.** Low-frequency noise in a tank's current (the tail, the injection pair's tail, their mirror
diode and beta_ref's leg to that oscillator) moves its free-running frequency, and so its Adler phase by
the frequency shift over f_L. The bench integrates the noise of the difference between the two centre-tap
currents over the band (495 nA rms; beta_ref's shared noise cancels in the difference). At 100 Hz the
oscillator cores give 57 % of its power, most of it in their mirror diodes (XMB, 2 by 0.5 um),
and beta_ref's two output legs 43 %, nearly all of it flicker noise. The same run measures the pushing: between the reference's bias 2 uA up and 2 uA
down, each read 10 ns after its step, the reference moves 4.152e+04 Hz per uA of tank current against the
detector. That gives 2.06e+04 Hz rms between the
two free-running frequencies. Every source of the tank current is assumed to push as the bias does. This
is the largest part of the estimate. Larger mirror devices in the oscillators' bias and in beta_ref's legs
to them would lower it, since their flicker noise falls with gate area.

**Multiplier and followers.** The same bench integrates the noise at VPH over the band (32.8 uV rms) at
the DC operating point, with the off-chip load, and refers it to phase by the multiplier's gain and the
followers' gain at tt from the multiplier bench of the same record (0.231 V/rad and 0.853). At
100 Hz the followers give 55 % of its power, beta_ref's legs to them 45 % and the
multiplier 0.0087 %. The LO's switching is not represented: the quads sit at their balanced bias, so
their own noise reaches the output all the time rather than only near the LO's crossings, and no noise at
the carrier is mixed down. Only the multiplier's small share depends on that. The gm stages' noise at the
carrier, which the switching mixes down as a phase error, is estimated apart: each gm stage's noise
referred to the tank that drives it (9.17 nV/rtHz on the detector) is a phase noise of 2 v_n^2 / A^2,
and counts a quarter, since each core carries half of the output.

**Attofarads.** The phase is converted with the sensitivity 0.0344 deg/aF (the sense bench on the extracted
core at tt, the CI run of commit c2c0b6a in the README's table). The band runs from 1 Hz to 1000
Hz. The flicker noise in the pushing and VPH parts grows with the logarithm of the band's ratio, so a
longer measurement reads more. Only the typical corner is estimated. Mismatch, the supply's noise and any
noise of the injection source beyond its 50 ohm are not counted.

**Runs.** The record simulated Magic's extraction of ilo_pair with its fingers joined (the run's
cells.spice) and every other block as its schematic; signoff's table labels each row 'on the schematic'
for that reason. benches/noise_estimate.py checks that each device's share sums to the total that ngspice
printed. Its tests check the phase-noise formula against a noisy oscillator integrated in time, the pair's
factor against the current-limited result F = 1 + gamma, and the tail's factor against a switched tone.

## The detector tank's noise at the carrier

The shares of the noise bench's short-circuit density, before the pair's switching factor and the tail are applied. The reference's total is 35 pA^2/Hz, with its trim bank at code 32 giving 1.51 pA^2/Hz.

| Share | pA^2/Hz |
|---|---|
| Cross-coupled pair, at balance | 17.1 |
| Injection devices, network and 50 ohm source | 6.64 |
| Dummy bank's switches | 1.51 |
| Inductor's series resistance | 9.4 |
| Every other device | 0.352 |
| Total | 35 |

## signoff's table

The figures above, as signoff printed them for the record's rows (spec/table.md of the run, copied). Every row but the multiplier's gain and the followers' gain is a stretch row with no limit.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| multiplier gain at the quadrature point, differential after the filter | at least 0.2 | 0.23069 | V/rad | tt | 0.23069 | 0.23069 | met on the schematic |
| output follower gain from the multiplier output to VPH, per side, over the half of the +-30 deg range in which that side falls | at least 0.8 | 0.85403 | V/V | tt | 0.85403 | 0.85403 | met on the schematic |
| detector free-running frequency, noise bench | no limit | 8139.5 | MHz | tt | 8139.5 | 8139.5 | measured on the schematic (stretch) |
| reference free-running frequency, noise bench | no limit | 8139.8 | MHz | tt | 8139.8 | 8139.8 | measured on the schematic (stretch) |
| detector free-running differential swing, noise bench | no limit | 1087.5 | mVpp | tt | 1087.5 | 1087.5 | measured on the schematic (stretch) |
| reference free-running differential swing, noise bench | no limit | 1087.6 | mVpp | tt | 1087.6 | 1087.6 | measured on the schematic (stretch) |
| detector tail current at the operating point | no limit | 0.52661 | mA | tt | 0.52661 | 0.52661 | measured on the schematic (stretch) |
| reference tail current at the operating point | no limit | 0.52661 | mA | tt | 0.52661 | 0.52661 | measured on the schematic (stretch) |
| gm of one detector pair device at balance | no limit | 2.3843 | mS | tt | 2.3843 | 2.3843 | measured on the schematic (stretch) |
| gm of one reference pair device at balance | no limit | 2.3843 | mS | tt | 2.3843 | 2.3843 | measured on the schematic (stretch) |
| detector tank's differential short-circuit noise at the carrier, operating point | no limit | 35.036 | pA2/Hz | tt | 35.036 | 35.036 | measured on the schematic (stretch) |
| reference tank's differential short-circuit noise at the carrier, operating point | no limit | 35.036 | pA2/Hz | tt | 35.036 | 35.036 | measured on the schematic (stretch) |
| cross-coupled pair's share of the detector's tank noise, at balance | no limit | 17.137 | pA2/Hz | tt | 17.137 | 17.137 | measured on the schematic (stretch) |
| injection devices', network's and source's share of the detector's tank noise | no limit | 6.6361 | pA2/Hz | tt | 6.6361 | 6.6361 | measured on the schematic (stretch) |
| dummy bank's share of the detector's tank noise | no limit | 1.5077 | pA2/Hz | tt | 1.5077 | 1.5077 | measured on the schematic (stretch) |
| inductor's share of the detector's tank noise | no limit | 9.4044 | pA2/Hz | tt | 9.4044 | 9.4044 | measured on the schematic (stretch) |
| every other device's share of the detector's tank noise | no limit | 0.35176 | pA2/Hz | tt | 0.35176 | 0.35176 | measured on the schematic (stretch) |
| cross-coupled pair's share of the reference's tank noise, at balance | no limit | 17.137 | pA2/Hz | tt | 17.137 | 17.137 | measured on the schematic (stretch) |
| trim bank's share of the reference's tank noise | no limit | 1.5077 | pA2/Hz | tt | 1.5077 | 1.5077 | measured on the schematic (stretch) |
| detector tail's drain noise at twice the carrier (replica) | no limit | 79.176 | pA2/Hz | tt | 79.176 | 79.176 | measured on the schematic (stretch) |
| reference tail's drain noise at twice the carrier (replica) | no limit | 79.176 | pA2/Hz | tt | 79.176 | 79.176 | measured on the schematic (stretch) |
| multiplier gm stage on the detector, referred to the detector tank, at the carrier | no limit | 9.1713 | nV/rtHz | tt | 9.1713 | 9.1713 | measured on the schematic (stretch) |
| multiplier gm stage on the reference, referred to the reference tank, at the carrier | no limit | 9.1713 | nV/rtHz | tt | 9.1713 | 9.1713 | measured on the schematic (stretch) |
| differential noise at VPH from 1 Hz to 1 kHz, operating point, rms | no limit | 32.783 | uV | tt | 32.783 | 32.783 | measured on the schematic (stretch) |
| beta_ref's share of the noise power at VPH at 100 Hz | no limit | 44.586 | % | tt | 44.586 | 44.586 | measured on the schematic (stretch) |
| the multiplier's share of the noise power at VPH at 100 Hz | no limit | 0.0086858 | % | tt | 0.0086858 | 0.0086858 | measured on the schematic (stretch) |
| the followers' share of the noise power at VPH at 100 Hz | no limit | 55.406 | % | tt | 55.406 | 55.406 | measured on the schematic (stretch) |
| difference of the two tank currents from 1 Hz to 1 kHz, operating point, rms | no limit | 495.36 | nA | tt | 495.36 | 495.36 | measured on the schematic (stretch) |
| the oscillator cores' share of the tank-current difference's noise power at 100 Hz | no limit | 57.27 | % | tt | 57.27 | 57.27 | measured on the schematic (stretch) |
| beta_ref's share of the tank-current difference's noise power at 100 Hz | no limit | 42.73 | % | tt | 42.73 | 42.73 | measured on the schematic (stretch) |
| pushing: free-running frequency per microampere of tank current, reference against detector | no limit | 41519 | Hz/uA | tt | 41519 | 41519 | measured on the schematic (stretch) |
| follower gain from the multiplier output to VPH over +-10 deg | no limit | 0.85286 | V/V | tt | 0.85286 | 0.85286 | measured on the schematic (stretch) |
