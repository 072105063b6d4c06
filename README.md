# Gibrot

Gibrot is a 4-bit active vector-summation phase shifter for one receive element of a 76 to 84 GHz automotive FMCW radar, in transistors on IHP SG13G2. It sits between the element's LNA and the transconductor of its down-conversion mixer. The RF input is split into quadrature by a lumped transformer hybrid with a 3-bit varactor trim on each output, amplified by common-emitter buffers, weighted by two 5-bit current-steering cascode VGAs and summed with a selectable sign in a transformer-coupled interpolator. Each VGA is built from 31 identical unit slices that run at the same current density whether their bit is set or not, so the VGA's phase stays nearly flat over its 32 codes. A per-part calibration at 27 C and 1.8 V picks the varactor codes and the I and Q codes of each of the sixteen 22.5 degree states.

```
 rfin ─► hybrid ─┬─ I ─► buffer ─► VGA-I (31 units) ─► xfmr ─► interp I half ─┐
   50 Ω  │ 3-bit  └─ Q ─► buffer ─► VGA-Q (31 units) ─► xfmr ─► interp Q half ─┴─► out xfmr ─► outp/outn ─► mixer gm
   varbank I/Q ▲          ▲                 ▲ 10 steering bits       ▲ 2 quadrant selects
               └──────────┴── bias (PTAT, from iref) ── 12 bit drivers ◄── 18 logic inputs at vddd
```

## Ports

| port | function |
|---|---|
| rfin | RF input, 50 ohm, DC at 0 V |
| outp, outn | differential output to the mixer transconductor's bases |
| outct | output transformer centre tap, biased by the mixer transconductor |
| vdd | 1.8 V supply (1.62 to 1.98 V) |
| vddd | 1.2 V logic supply (1.08 to 1.32 V) |
| iref | 100 uA reference current, sunk into the IP |
| gnd | ground |
| ic0 to ic4, qc0 to qc4 | I and Q VGA codes, least significant bit first |
| ineg, qneg | quadrant selects: high inverts the I or Q path |
| vi0 to vi2, vq0 to vq2 | I and Q varactor trim codes |

Until the decoder exists, the 18 logic inputs are driven by the kit's sg13g2_buf_1 cells at vddd.

## Blocks

| cell | function |
|---|---|
| hybrid | coupled-coil quadrature hybrid with an rppd termination at its isolated port |
| varbank | 3-bit sg13_lv_nmos varactor bank, binary-weighted |
| buffer | common-emitter npn13G2 stage at 3 mA, fed from a local supply one diode below vdd |
| vga_pair | I and Q VGAs, 4.5 mA each, 31 unit slices each with their own steering pair |
| interp | two Gilbert halves, 4 mA each, sharing the output transformer |
| bias | PTAT bias voltages for each stage, from the fixed 100 uA reference, with no loop and no amplifier |
| bitdrv | hv nMOS pair that steers a 100 uA sink into one of two base nodes |
| mixer_gm | bench load: the mixer transconductor that the shifter drives, not part of the IP |

cells/shifter.sp connects the blocks with the coil models of models/coils.sp (each winding with Q = 10 at 80 GHz). The calibration, measurements and the simulator session are in the Python package gibrot.

## Use

Calibrate and evaluate the sixteen states at 80 GHz at the typical corner:

```
make typical
```

Run the known-answer tests and then the whole sign-off:

```
make test
```

Both need `signoff`, the project's sign-off command, on the PATH, with ngspice 45 and its shared library, and the IHP SG13G2 kit under `$PDK_ROOT`. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that all that failed is on the pending list in signoff/pending. The Python packages are pinned in requirements.txt.

RESULTS_PLACEHOLDER
