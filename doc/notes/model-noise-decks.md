# Model noise decks built from the cells

The model's sampling noise comes from benches/model_sampling.sp, two `.noise` estimates with every
switch held on: the level that C1 and CF keep from the input network in S, and the level that C3
keeps as it samples OUT. The deck used to build both networks from its own copy of the device sizes
(input switch, X reset, OUT link, top-plate switch, capacitors), so a slip in cells/ would not have
reached the model's noise. It now instantiates mdac_core, mdac and bootsw from the sign-off netlist,
fully differential, with every control pin at its level in the phase: in S the input switches, X
reset, C1's X link, top-plate switch and OUT link on, preset off, boost plates at rest, C3 open;
for the transfer network C3's top-plate switch and OUT link on and its X link open. The runner
takes both figures as they are, where it used to double the variance of one half.

A bootstrap capacitor is open at DC, so the deck holds each closed switch's capacitor at VDD with
a source across it (the level it charges to while the switch is open), which puts the gate one
supply above terminal A as in operation.

| figure at tt, no mismatch | own sizes (commit 2f73226) | cells (commit e4f6b26) |
|---|---|---|
| input sampling, C1 and CF | 96.5 uV rms | 95.75 uV rms |
| C3 sampling OUT | 136.6 uV rms | 135.5 uV rms |
| noise added to each residue | 282.5 uV rms | 282.0 uV rms |
| model SNDR, -1 dBFS at 1.249 MHz | 59.34 dB | 59.31 dB |

Both columns are design runs of `signoff sim signoff/adc.toml model --corner tt --samples 0`
(model, parameters from the schematic blocks and the extracted core). The SNDR column also carries
the new core-bench slots of doc/notes/held-level.md.
