# Temporal noise

The stretch row temporal_noise is the output's temporal noise at 1 nA and tt 27 C, measured by the bench noise on the extracted tile. ngspice's transient does not simulate device noise, so the bench works in two steps. A small-signal noise analysis of row 0 at 1 nA gives the noise at COL0 referred back to the photocurrent, as a current density at PD. Its value at 100 kHz, above the flicker corner and below PD's pole, is the devices' white density. The bench adds the photocurrent's own shot noise 2qI to it, because an ideal current source is noiseless, and drives R0C0's photodiode with trnoise white noise of that density, sampled every 100 ns. vout_rms is the deviation of COL0 from its mean from 20 us to 1 ms.

White noise of rms amplitude NA, sampled every NT and interpolated linearly, has a one-sided density of 2 NA^2 NT at low frequency, so the bench sets NA = density / sqrt(2 NT). A check on an RC node (`tran` of a 1 V trnoise source sampled every 10 us) gave 0.98 V rms of the raw source and a successive-sample difference of sqrt(2) times that, so the samples are independent.

## Hand calculation

At 1 nA the load M1 is a source-driven nfet in weak inversion, so its conductance at PD is g = I / UT, and PD's node has the capacitance C_PD of D1, M1's source junctions and gate, and M2's gate. A current noise density S at PD integrates to

    v_PD^2 = S / (4 g C_PD) = S UT / (4 I C_PD)

For the physical shot noise of the load alone, S = 2qI, this is kT / (2 C_PD). With the photocurrent's shot noise added, S = 4qI, it is kT / C_PD. The output carries v_PD times the follower's gain (through M3), and the column adds little, because its pole at gm2 / C_col (about 6 MHz) lies far above PD's (about 0.46 MHz at 1 nA).

For the shipped record the predictor gives C_PD = 12.66 fF and a gain of 0.820 at 1 nA, tt 27 C. kT / C_PD is then 0.572 mV at PD and 0.47 mV at the output. The kit's model gives M1 more than the physical shot noise: the noise analysis reads 25.7 fA/rtHz from the devices at 100 kHz where 2qI is 17.9 fA/rtHz, close to 4qI. With the bench's own density, 25.7 fA/rtHz from the devices and 17.9 fA/rtHz of photocurrent shot noise, the hand calculation gives 0.58 mV at the output.

| Figure | Value | Source |
|---|---|---|
| vout_rms, bench on the extracted tile | 583.7 uV, and 565.7 uV in an earlier run of the same tile | signoff runs of 2026-12-24 23:54 and 23:47, values.csv |
| Hand calculation, the bench's density | 0.58 mV, within 3 % of both | the datasheet writer on the run of 23:54 |
| Hand calculation, kT / C_PD | 0.47 mV | the same |
| Noise analysis, devices alone from 1 Hz to 10 MHz | 547 uV | the bench on the schematic of the first sized record, `signoff sim --schematic` of 2026-12-24 |

`make test` writes the datasheet again after sign-off, and the writer stops when the hand calculation from the bench's density lies more than 25 % from vout_rms, which a factor of 2 in either direction cannot pass (tests/datasheet.test, datasheet-3.1 and 3.2). The transient covers some 2800 of PD's time constants, so vout_rms scatters by about 2 % from run to run; the datasheet prints it to 0.1 mV. A run of 8 ms on the schematic of the first sized record read 637.5 uV, and its extracted tile 543.1 and 555.8 uV in two runs of 1 ms; the wiring on PD is a likely cause of the difference, which we did not measure. Flicker noise, which dominates the input-referred density below about 1 kHz, is left out of the transient.
