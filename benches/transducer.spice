* ============================================================================
* transducer.spice  --  Butterworth-Van Dyke piezo model for benches
* ============================================================================
* Series resonance 200 kHz, Qm = 20, ring-down 2 Lm / Rm = 32 us.
.subckt transducer a b
C0  a  b   200p
Rm  a  m1  2.0k
Lm  m1 m2  31.66m
Cm  m2 b   20p
.ends transducer
