* ----------------------------------------------------------------------
* vref_target.sp    Trim target: typical VREF at code 16
* ----------------------------------------------------------------------
* The extracted core's VREF in normal mode at tt, 1.8 V, 27 C, code 16,
* with the CTAT device at 0.8/3.9 um, from the trim command's normal
* reading (`signoff sim signoff/vref.toml trim --corner tt --samples 0`,
* design notes, note 34). The trim decks and scripts/vref_trim.py both
* read this line.
.param vref_target = 0.78262
