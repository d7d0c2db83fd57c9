* ------------------------------------------------------------------
* lpf.sp   second-order passive loop filter
* ------------------------------------------------------------------
* R, C1 and C2 set the 0.66 MHz zero and 14 MHz pole at Icp Kv of
* 38 uA GHz/V. VC1 is brought out so that the DAC can hold C1 in standby.

.subckt lpf VCTRL VC1 VSS
R1 VCTRL VC1 {10k*rfactor}
C1 VC1   VSS {24p*cfactor}
C2 VCTRL VSS {1.2p*cfactor}
.ends lpf
