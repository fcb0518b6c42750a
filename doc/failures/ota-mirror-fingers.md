# OTA: output common-mode offset from unequal finger widths

The output common mode of ota2 settled 18 mV (tt) to 23 mV (slow) above VCM in `stab2`, although the CMFB loop gain was 94 dB. XM3B had one 4 um finger and its reference XM13 one 2 um finger, so the narrow-width effect made the ratio 1.6 instead of 2. The CMFB amplifier then needed 0.45 uA of imbalance, which its 29 uS of transconductance turned into the offset. XM3B is now two 2 um fingers, and the output common mode is within 6 mV of VCM at tt, slow and fast.
