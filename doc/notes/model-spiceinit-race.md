# Model bench: a shared .spiceinit rewritten under a running deck

The model bench runs each sample's core bench and its two `.noise` decks side by side in one
folder, and each deck's runner copied the kit's `.spiceinit` into that folder as it started. In an
eight-core `.ci/run` of commit 153615d (run [I] of the README), three of the model bench's 30
samples failed at tt: their core bench read `.spiceinit` while a sibling deck was rewriting it,
loaded none of the kit's OSDI models, and stopped with "Unable to find definition of model
...sg13g2_lv_pmos_psp". With no value from those samples, model_sndr could not be judged and the
MDAC capacitor fault could not be caught, so the run failed. On two cores (run [H]) the decks rarely
started in the same instant and all 30 samples passed.

The runner now copies the file to a name of its own and renames it over `.spiceinit`, so a deck
reads either the whole old file or the whole new one (benches/modelrun.py, `run_deck`). The model
bench over 30 samples at tt on eight cores (`signoff sim signoff/adc.toml model --corner tt
--samples 30`, commit c17daa8, model with parameters from the extracted core) then gave a value in
every sample, 59.14 to 59.51 dB, the same as run [H]. The whole-converter runner gives every point
its own folder and was not affected.
