* ----------------------------------------------------------------------
* vref_target.sp    Trim target: typical VREF at code 16
* ----------------------------------------------------------------------
* Set once from the first cut (schematic, tt, 1.8 V, 27 C, code 16). The
* trim decks and scripts/vref_trim.py both read this line.
.param vref_target = 0.7725
