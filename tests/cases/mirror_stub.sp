* mirror_stub.sp : stand-ins for the mirror arrays with set ratio errors
*-----------------------------------------------------------------------------
* Each output copies the reference current through a current-controlled
* source, with its ratio error in percent given by a parameter.
*-----------------------------------------------------------------------------

.subckt stub_n REF CAS CASSU FEED DN DNSU BP B
vsense REF r 0
rref   r B 75k
ffeed  FEED B vsense {5 * (1 + efeed / 100)}
fdn    DN B vsense {5 * (1 + edn / 100)}
fdnsu  DNSU B vsense {15 * (1 + ednsu / 100)}
fbp    BP B vsense {1 * (1 + ebp / 100)}
.ends

.subckt stub_p REF RD CAS CASSU UP UPSU B
vsense r RD 0
rref   B r 20k
fup    B UP vsense {1 * (1 + eup / 100)}
fupsu  B UPSU vsense {3 * (1 + eupsu / 100)}
.ends
