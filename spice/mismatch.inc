* ------------------------------------------------------------------
* mismatch.inc   threshold mismatch of the FinFETs
* ------------------------------------------------------------------
* Sigma of the threshold offset of one fin at the 21 nm minimum length.
* A device of K fins and length L gets avt / sqrt(K * L / 21n).
* Benches with no mismatch run keep mismatch = 0.

.param avt      = 25m
.param mismatch = 0
