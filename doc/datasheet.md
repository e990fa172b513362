# adapulse datasheet

adapulse is one low-noise charge readout channel for a 16-channel CdZnTe gamma-spectroscopy chip in
SKY130. You connect one detector pixel to `in`, and the channel returns a positive semi-Gaussian
pulse at `out` whose height is proportional to the charge of one gamma interaction, 1000 to
20000 electrons, with about 50 mV/fC. The pulse peaks 1.5 us after the charge arrives. The channel
carries up to 1 nA of detector leakage of either sign, sleeps between acquisition frames at under
1 uA, and wakes on demand in about 20 us.

## Block diagram

```
                 Cf 100 fF, hold switch
                +-----||------/ ------+
                |                     |
 in ---+--------+-------[ CSA ]-------+-- csa_out --||-- C2 = 10 Cf --+-- cr --[ R_cr, INT1..INT4 ]--[ buffer ]-- out
       |                              |                               |        shaper, tau[2:0]      class AB   5 pF
       |   [ FCS: M4/M4' sense csa_out, M3/M3' mirror, follower, Iadj DAC, boost, comdir ]
       +---- M1 / M1' (pull / push) <----- gate x, xp -----> M2 / M2' = 10 x M1 / M1' ---+

 iref --[ bias, power-down gating ]--> every block     en, hold, fast, boost <--[ sequencer ]-- clk, rst_n, pd; ready -->
```

The charge-sensitive amplifier (CSA) integrates the charge on Cf. Its PMOS input device is a
2400 um array of unit fingers. The feedback current sink (FCS) discharges Cf slowly and carries the
detector leakage: the pull half for leakage into `in`, the push half for leakage out of it. M2 and
C2 copy M1 and Cf at ten times their size, so the current into the shaper is ten times the current
into the input whatever the reset does. This cancels the reset's pole at every amplitude, and it
hides the reset's settling from the output, which lets the wake-up run the reset boosted. The
shaper is one CR stage and four active RC integrators, and the class-AB buffer drives a 5 pF
sampling capacitor.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| in | input | detector electrode, DC-coupled |
| out | output | shaped pulse into a 5 pF sampling capacitor, baseline near 0.95 V at zero leakage |
| iref | input | 10 uA reference current from a mirror of the chip's shared reference; pulled to vdd while `en` is low |
| comdir | input | low selects the pull half (leakage into `in`), high the push half |
| iadj[3:0] | input | Iadj code, set by the production trim |
| tau[2:0] | input | peaking-time code, set by the production trim |
| clk | input | sequencer clock, 10 MHz |
| rst_n | input | sequencer reset, asynchronous, active low |
| pd | input | power-down request, synchronised to `clk` inside |
| ready | output | high once the baseline has settled after a wake-up |

The signals en, hold, fast and boost run between the sequencer and the analog blocks and have no
pins.

## Operating conditions

| Condition | Range |
|---|---|
| Supply | 1.62 to 1.98 V |
| Temperature | 0 to 70 C |
| Detector capacitance | 20 pF nominal, 5 to 30 pF characterised |
| Detector leakage | -1 to +1 nA |
| Charge | 1000 to 20000 e |
| Load at `out` | 5 pF |
| Clock | 10 MHz |

## Wake-up

Drive `pd` low to wake the channel and high to put it to sleep. The sequencer synchronises `pd` to
`clk` and steps through its states. Each count is a parameter of `rtl/sequencer.sv`.

| State | en | hold | fast | boost | ready | Leaves after |
|---|---|---|---|---|---|---|
| SLEEP | 0 | 1 | 0 | 0 | 0 | `pd` low |
| START | 1 | 1 | 1 | 0 | 0 | 1.5 us |
| ALIGN | 1 | 1 | 0 | 0 | 0 | 2 us |
| BOOST | 1 | 0 | 0 | 1 | 0 | 5 us |
| SETTLE | 1 | 0 | 0 | 0 | 0 | 6 us |
| READY | 1 | 0 | 0 | 0 | 1 | `pd` high |

`ready` rises 14.5 us after the synchroniser sees `pd` low. Take data only while `ready` is high:
the baseline is then within 5 mV of its settled value at every corner. `pd` high returns the
channel to SLEEP from any state, and `rst_n` low forces SLEEP. A cold power-up passes through the
same states.

![Wake-up at both leakage signs](wakeup.png)

## Leakage and comdir

Set `comdir` to the sign of the detector's leakage: low when leakage flows into `in`, high when it
flows out. The push half carries a fixed sink of about 0.1 nA on `in`, so comdir high also serves a
pixel whose leakage is near zero. The baseline at `out` moves with the leakage by about
-90 mV/nA at the typical corner.

![Baseline against leakage](baseline.png)

## Trims

Two codes are trimmed once in production and then held.

| Code | Sets | How to trim |
|---|---|---|
| tau[2:0] | the shaper's time constants | at 27 C, with +1 nA and comdir low, inject 10000 e and bisect for a 1.5 us peak |
| iadj[3:0] | the CSA output level and the reset's decay time tau_f | at the operating temperature and for each leakage sign, bisect for the CSA output level nearest half the supply, then step the code down while tau_f is short of 20 us |

The Iadj trim reads the CSA output, which has no pin yet, so a test path to it must still be added
before the trim can run on silicon.

## Performance

The pulse at 1000, 10000 and 20000 e comes from the model, beside the pulse of the extracted core
at 10000 e.

![Pulse at out](pulse.png)

The output noise at +1 nA is dominated by the input device, the reset unit and the detector's own
shot noise. The curves of the model are its terms referred to the output through the model's
transfer.

![Output noise spectrum](noise_spectrum.png)

The equivalent noise charge rises with the detector capacitance by about 4.7 e/pF.

![ENC against detector capacitance](enc_capacitance.png)

<!-- results table: generated by records/datasheet_table.py -->
<!-- end of results table -->

## Model

`python3 -m model` is a model of the channel built from its equations. From the CSA output the
channel is H(s) = K (1 + s tau_f) / (1 + s tau_s)^5, where the copy's zero cancels the reset pole
tau_f, so a charge gives five equal real poles at the output. The ENC is the sum of one term for
each noise source: the detector's shot noise, the reset unit and its copy, the push half's fixed
sink and its copy, the shaper's coupling resistor, its first integrator's resistor and amplifier
and the later integrators, the input device's white and 1/f noise, the CSA sinks and their gate
lines. Its parameters come from block runs of the same corner in the sign-off: the transfer from
`in` to `out`, the reset's decay, each named device biased at the channel's operating point, the
resistors at the trimmed code and the capacitance on `in`. The model also gives the baseline against
leakage in both comdir settings and the pile-up of a 10 kHz Poisson train.

`make model-records` runs the model bench and the noise bench at the typical corner and prints the
model's ENC against detector capacitance and peaking time, the baseline curve and a train of 10000
pulses. Its results stand in doc/records.md.

## Layout

The CSA core and the FCS reset are drawn (`layout/core.py`), 238.8 by 691.3 um. The other blocks
are not drawn yet.

![Layout of the core](layout_core.png)
