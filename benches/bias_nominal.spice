* ============================================================================
* bias_nominal.spice  --  bias block for block benches, nominal code
* ============================================================================
* Enabled, code 8, precharge off. Its outputs are vcm, vcm_csa and the 10 uA
* block currents ib_csa, ib_amp, ib_fvf, ib_servo, ib_mult, ik1 and ik4.
* The deck supplies vdd and en.
Iref       0        bias_iref 10u
Vbias_k0   bias_k0  0 0
Vbias_k1   bias_k1  0 0
Vbias_k2   bias_k2  0 0
Vbias_k3   bias_k3  0 {vdd}
Vbias_pre  bias_pre 0 0

Xbias bias_iref en bias_pre bias_k0 bias_k1 bias_k2 bias_k3 vcm vcm_csa
+     ib_csa ib_amp ib_fvf ib_servo ib_mult ik1 ik4 vdd 0 bias
