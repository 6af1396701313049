* ----------------------------------------------------------------------
* continuation.spice  Stub circuit that ends the HSPICE compatibility mode
* ----------------------------------------------------------------------
* A deck that sets ngbehavior without hs and then sources this stub gets
* the new mode in force for its own circuit, read in the kit's mode.

RSTUB     STUB    0       1

.end
