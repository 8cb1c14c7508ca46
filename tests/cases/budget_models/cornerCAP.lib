* capacitor corners in the form of the kit's, with round numbers for tests/test_budget.py

.LIB cap_typ
.param cap_carea = 2E-15
.include capacitors_mod.lib
.ENDL cap_typ

.LIB cap_typ_mismatch
.param cap_carea = 1E-15
.include capacitors_mod_mismatch.lib
.ENDL cap_typ_mismatch
