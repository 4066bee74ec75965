# Model bench: one nominal core bench a corner

The model bench runs at tt over 30 mismatch samples, and again over all 30 for the planted MDAC
capacitor fault. Each sample used to run the core bench's first four slots for the model's gain
error and offsets, beside the comparator's and the sampling networks' `.noise` decks. With the
sampling release and the armed ramp start the core bench grew by about a quarter, and on two cores
the model bench and its fault alone would have taken about 100 CPU-minutes, the largest share of a
sign-off that must end within the two-core run time.

Each sample now takes from its own decks what mismatch moves in the model: the capacitor ratios
(the kit capacitors as drawn, printed by the sampling-noise deck, which instantiates the MDAC cells)
and the comparator's and sampling noise. The core bench's gain error and three offsets come from one
nominal run at the corner, which the first sample to need it makes into a folder beside the
samples' folders (`core_nominal_<key>`, under a file lock) and which the other samples read. The
key hashes the nominal header, the netlist and the decks, so a changed circuit, corner or planted
fault runs its own. The nominal header is the sample's with each `_mismatch` library section
replaced by the plain one and the seed removed, and the runner fails if any mismatch library or
seed is left.

Transistor mismatch in the core bench moves mainly the comparator's offset, which every transfer
carries as a constant and which the redundancy and the code's offset take up. It is no longer in
the model's samples. Its spread over 30 samples at tt is in doc/core-mismatch.md.

The core bench also runs as two decks of two slots side by side (slots 1 and 2, and slots 3 and 4,
each an MDAC B transfer after the first transfer it follows). In a design run of the model bench at
tt without mismatch (commit 09f5330, extracted core), the fit of the two decks against the four
slots in one deck moved the first transfer's offset by 0.02 mV (-1.105 against -1.085 mV), the gain
error by 4e-5 and MDAC B's constant by 0.006 mV.

A design run of the model bench at tt over three samples (`signoff sim signoff/adc.toml model
--corner tt --samples 3` on the circuits and runner of commit f694d17, extracted core) ran the nominal core bench once
(76 CPU-seconds), and each sample's decks took 1.9 CPU-seconds. model_sndr read 59.23 to 59.51 dB,
against 59.14 to 59.51 dB over 30 samples with the core bench in every sample (run [H]).
