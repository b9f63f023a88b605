# Ring tail out of saturation at ss_cold

An operating-point run at ss_cold (1.14 V, -10 C, band 7, vcp = vcn) of the ring with w=16u, l=0.13u pairs and loads of about 1.1 kohm showed the slow-path tail at a VDS of 0.087 V against a VDSAT of 0.149 V. Two effects combined. The load drop of 1.04 V put the common mode at 0.69 V, and the short pair needed a VGS of 0.60 V at 325 uA because the threshold of sg13_lv_nmos rises by about 60 mV from l=0.2u to l=0.13u. The pairs are now w=48u (slow) and w=16u (fast) at l=0.2u, the tail units are w=5u, l=0.5u, and the loads are about 0.95 kohm. At the same corner the slow tail now has a VDS of 0.232 V against a VDSAT of 0.124 V, and the fast tail 0.251 V against 0.124 V. The cost is swing, which fell from about 0.59 V to 0.48 V at tt and 0.43 V at ss_cold.
