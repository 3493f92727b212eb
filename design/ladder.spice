* -----------------------------------------------------------------------------
* ladder.spice    rppd threshold ladder from VREF
* -----------------------------------------------------------------------------

.subckt ladder vref vss
+ tp_0 tp_1 tp_2 tp_3 tp_4 tp_5 tp_6 tp_7 tp_8 tp_9 tp_10 tp_11 tp_12 tp_13 tp_14 tp_15
+ tn_0 tn_1 tn_2 tn_3 tn_4 tn_5 tn_6 tn_7 tn_8 tn_9 tn_10 tn_11 tn_12 tn_13 tn_14 tn_15
+ vcmref vcm1

* The ladder counts 1821 units of 988.5 ohm (1.8 MOhm). Each strip is 4, 5 or
* 20 units long at one width, so tap ratios hold across the sheet corners.
* Tap positions are rounded to whole units, within 0.03 dB of 80 mV x 5^(k/15).
*   strip      units   l
*   short      4       15.115u
*   long       5       18.965u
*   end        20      76.69u

* ---------------------------------------------------------------- bottom end
* vss to tn_15, 304 units
XRbot_1      vss        bot_1      vss  rppd w=1u l=76.69u
XRbot_2      bot_1      bot_2      vss  rppd w=1u l=76.69u
XRbot_3      bot_2      bot_3      vss  rppd w=1u l=76.69u
XRbot_4      bot_3      bot_4      vss  rppd w=1u l=76.69u
XRbot_5      bot_4      bot_5      vss  rppd w=1u l=76.69u
XRbot_6      bot_5      bot_6      vss  rppd w=1u l=76.69u
XRbot_7      bot_6      bot_7      vss  rppd w=1u l=76.69u
XRbot_8      bot_7      bot_8      vss  rppd w=1u l=76.69u
XRbot_9      bot_8      bot_9      vss  rppd w=1u l=76.69u
XRbot_10     bot_9      bot_10     vss  rppd w=1u l=76.69u
XRbot_11     bot_10     bot_11     vss  rppd w=1u l=76.69u
XRbot_12     bot_11     bot_12     vss  rppd w=1u l=76.69u
XRbot_13     bot_12     bot_13     vss  rppd w=1u l=76.69u
XRbot_14     bot_13     bot_14     vss  rppd w=1u l=76.69u
XRbot_15     bot_14     bot_15     vss  rppd w=1u l=18.965u
XRbot_16     bot_15     bot_16     vss  rppd w=1u l=18.965u
XRbot_17     bot_16     bot_17     vss  rppd w=1u l=18.965u
XRbot_18     bot_17     bot_18     vss  rppd w=1u l=18.965u
XRbot_19     bot_18     tn_15      vss  rppd w=1u l=15.115u

* ---------------------------------------------------------------- negative taps
* tn_15 to tn_14, 41 units
XRtn_15_1    tn_15      tn_15_1    vss  rppd w=1u l=18.965u
XRtn_15_2    tn_15_1    tn_15_2    vss  rppd w=1u l=18.965u
XRtn_15_3    tn_15_2    tn_15_3    vss  rppd w=1u l=18.965u
XRtn_15_4    tn_15_3    tn_15_4    vss  rppd w=1u l=18.965u
XRtn_15_5    tn_15_4    tn_15_5    vss  rppd w=1u l=18.965u
XRtn_15_6    tn_15_5    tn_15_6    vss  rppd w=1u l=15.115u
XRtn_15_7    tn_15_6    tn_15_7    vss  rppd w=1u l=15.115u
XRtn_15_8    tn_15_7    tn_15_8    vss  rppd w=1u l=15.115u
XRtn_15_9    tn_15_8    tn_14      vss  rppd w=1u l=15.115u

* tn_14 to tn_13, 37 units
XRtn_14_1    tn_14      tn_14_1    vss  rppd w=1u l=18.965u
XRtn_14_2    tn_14_1    tn_14_2    vss  rppd w=1u l=18.965u
XRtn_14_3    tn_14_2    tn_14_3    vss  rppd w=1u l=18.965u
XRtn_14_4    tn_14_3    tn_14_4    vss  rppd w=1u l=18.965u
XRtn_14_5    tn_14_4    tn_14_5    vss  rppd w=1u l=18.965u
XRtn_14_6    tn_14_5    tn_14_6    vss  rppd w=1u l=15.115u
XRtn_14_7    tn_14_6    tn_14_7    vss  rppd w=1u l=15.115u
XRtn_14_8    tn_14_7    tn_13      vss  rppd w=1u l=15.115u

* tn_13 to vcm1, 23 units
XRtn_13_1    tn_13      tn_13_1    vss  rppd w=1u l=18.965u
XRtn_13_2    tn_13_1    tn_13_2    vss  rppd w=1u l=18.965u
XRtn_13_3    tn_13_2    tn_13_3    vss  rppd w=1u l=18.965u
XRtn_13_4    tn_13_3    tn_13_4    vss  rppd w=1u l=15.115u
XRtn_13_5    tn_13_4    vcm1       vss  rppd w=1u l=15.115u

* vcm1 to tn_12, 10 units
XRvcm1_1     vcm1       vcm1_1     vss  rppd w=1u l=18.965u
XRvcm1_2     vcm1_1     tn_12      vss  rppd w=1u l=18.965u

* tn_12 to tn_11, 30 units
XRtn_12_1    tn_12      tn_12_1    vss  rppd w=1u l=18.965u
XRtn_12_2    tn_12_1    tn_12_2    vss  rppd w=1u l=18.965u
XRtn_12_3    tn_12_2    tn_12_3    vss  rppd w=1u l=18.965u
XRtn_12_4    tn_12_3    tn_12_4    vss  rppd w=1u l=18.965u
XRtn_12_5    tn_12_4    tn_12_5    vss  rppd w=1u l=18.965u
XRtn_12_6    tn_12_5    tn_11      vss  rppd w=1u l=18.965u

* tn_11 to tn_10, 27 units
XRtn_11_1    tn_11      tn_11_1    vss  rppd w=1u l=18.965u
XRtn_11_2    tn_11_1    tn_11_2    vss  rppd w=1u l=18.965u
XRtn_11_3    tn_11_2    tn_11_3    vss  rppd w=1u l=18.965u
XRtn_11_4    tn_11_3    tn_11_4    vss  rppd w=1u l=15.115u
XRtn_11_5    tn_11_4    tn_11_5    vss  rppd w=1u l=15.115u
XRtn_11_6    tn_11_5    tn_10      vss  rppd w=1u l=15.115u

* tn_10 to tn_9, 24 units
XRtn_10_1    tn_10      tn_10_1    vss  rppd w=1u l=18.965u
XRtn_10_2    tn_10_1    tn_10_2    vss  rppd w=1u l=18.965u
XRtn_10_3    tn_10_2    tn_10_3    vss  rppd w=1u l=18.965u
XRtn_10_4    tn_10_3    tn_10_4    vss  rppd w=1u l=18.965u
XRtn_10_5    tn_10_4    tn_9       vss  rppd w=1u l=15.115u

* tn_9 to tn_8, 21 units
XRtn_9_1     tn_9       tn_9_1     vss  rppd w=1u l=18.965u
XRtn_9_2     tn_9_1     tn_9_2     vss  rppd w=1u l=15.115u
XRtn_9_3     tn_9_2     tn_9_3     vss  rppd w=1u l=15.115u
XRtn_9_4     tn_9_3     tn_9_4     vss  rppd w=1u l=15.115u
XRtn_9_5     tn_9_4     tn_8       vss  rppd w=1u l=15.115u

* tn_8 to tn_7, 20 units
XRtn_8_1     tn_8       tn_8_1     vss  rppd w=1u l=18.965u
XRtn_8_2     tn_8_1     tn_8_2     vss  rppd w=1u l=18.965u
XRtn_8_3     tn_8_2     tn_8_3     vss  rppd w=1u l=18.965u
XRtn_8_4     tn_8_3     tn_7       vss  rppd w=1u l=18.965u

* tn_7 to tn_6, 17 units
XRtn_7_1     tn_7       tn_7_1     vss  rppd w=1u l=18.965u
XRtn_7_2     tn_7_1     tn_7_2     vss  rppd w=1u l=15.115u
XRtn_7_3     tn_7_2     tn_7_3     vss  rppd w=1u l=15.115u
XRtn_7_4     tn_7_3     tn_6       vss  rppd w=1u l=15.115u

* tn_6 to tn_5, 16 units
XRtn_6_1     tn_6       tn_6_1     vss  rppd w=1u l=15.115u
XRtn_6_2     tn_6_1     tn_6_2     vss  rppd w=1u l=15.115u
XRtn_6_3     tn_6_2     tn_6_3     vss  rppd w=1u l=15.115u
XRtn_6_4     tn_6_3     tn_5       vss  rppd w=1u l=15.115u

* tn_5 to tn_4, 14 units
XRtn_5_1     tn_5       tn_5_1     vss  rppd w=1u l=18.965u
XRtn_5_2     tn_5_1     tn_5_2     vss  rppd w=1u l=18.965u
XRtn_5_3     tn_5_2     tn_4       vss  rppd w=1u l=15.115u

* tn_4 to tn_3, 12 units
XRtn_4_1     tn_4       tn_4_1     vss  rppd w=1u l=15.115u
XRtn_4_2     tn_4_1     tn_4_2     vss  rppd w=1u l=15.115u
XRtn_4_3     tn_4_2     tn_3       vss  rppd w=1u l=15.115u

* tn_3 to tn_2, 12 units
XRtn_3_1     tn_3       tn_3_1     vss  rppd w=1u l=15.115u
XRtn_3_2     tn_3_1     tn_3_2     vss  rppd w=1u l=15.115u
XRtn_3_3     tn_3_2     tn_2       vss  rppd w=1u l=15.115u

* tn_2 to tn_1, 10 units
XRtn_2_1     tn_2       tn_2_1     vss  rppd w=1u l=18.965u
XRtn_2_2     tn_2_1     tn_1       vss  rppd w=1u l=18.965u

* tn_1 to tn_0, 9 units
XRtn_1_1     tn_1       tn_1_1     vss  rppd w=1u l=18.965u
XRtn_1_2     tn_1_1     tn_0       vss  rppd w=1u l=15.115u

* tn_0 to vcmref, 81 units
XRtn_0_1     tn_0       tn_0_1     vss  rppd w=1u l=18.965u
XRtn_0_2     tn_0_1     tn_0_2     vss  rppd w=1u l=18.965u
XRtn_0_3     tn_0_2     tn_0_3     vss  rppd w=1u l=18.965u
XRtn_0_4     tn_0_3     tn_0_4     vss  rppd w=1u l=18.965u
XRtn_0_5     tn_0_4     tn_0_5     vss  rppd w=1u l=18.965u
XRtn_0_6     tn_0_5     tn_0_6     vss  rppd w=1u l=18.965u
XRtn_0_7     tn_0_6     tn_0_7     vss  rppd w=1u l=18.965u
XRtn_0_8     tn_0_7     tn_0_8     vss  rppd w=1u l=18.965u
XRtn_0_9     tn_0_8     tn_0_9     vss  rppd w=1u l=18.965u
XRtn_0_10    tn_0_9     tn_0_10    vss  rppd w=1u l=18.965u
XRtn_0_11    tn_0_10    tn_0_11    vss  rppd w=1u l=18.965u
XRtn_0_12    tn_0_11    tn_0_12    vss  rppd w=1u l=18.965u
XRtn_0_13    tn_0_12    tn_0_13    vss  rppd w=1u l=18.965u
XRtn_0_14    tn_0_13    tn_0_14    vss  rppd w=1u l=15.115u
XRtn_0_15    tn_0_14    tn_0_15    vss  rppd w=1u l=15.115u
XRtn_0_16    tn_0_15    tn_0_16    vss  rppd w=1u l=15.115u
XRtn_0_17    tn_0_16    vcmref     vss  rppd w=1u l=15.115u

* ---------------------------------------------------------------- positive taps
* vcmref to tp_0, 81 units
XRvcmref_1   vcmref     vcmref_1   vss  rppd w=1u l=18.965u
XRvcmref_2   vcmref_1   vcmref_2   vss  rppd w=1u l=18.965u
XRvcmref_3   vcmref_2   vcmref_3   vss  rppd w=1u l=18.965u
XRvcmref_4   vcmref_3   vcmref_4   vss  rppd w=1u l=18.965u
XRvcmref_5   vcmref_4   vcmref_5   vss  rppd w=1u l=18.965u
XRvcmref_6   vcmref_5   vcmref_6   vss  rppd w=1u l=18.965u
XRvcmref_7   vcmref_6   vcmref_7   vss  rppd w=1u l=18.965u
XRvcmref_8   vcmref_7   vcmref_8   vss  rppd w=1u l=18.965u
XRvcmref_9   vcmref_8   vcmref_9   vss  rppd w=1u l=18.965u
XRvcmref_10  vcmref_9   vcmref_10  vss  rppd w=1u l=18.965u
XRvcmref_11  vcmref_10  vcmref_11  vss  rppd w=1u l=18.965u
XRvcmref_12  vcmref_11  vcmref_12  vss  rppd w=1u l=18.965u
XRvcmref_13  vcmref_12  vcmref_13  vss  rppd w=1u l=18.965u
XRvcmref_14  vcmref_13  vcmref_14  vss  rppd w=1u l=15.115u
XRvcmref_15  vcmref_14  vcmref_15  vss  rppd w=1u l=15.115u
XRvcmref_16  vcmref_15  vcmref_16  vss  rppd w=1u l=15.115u
XRvcmref_17  vcmref_16  tp_0       vss  rppd w=1u l=15.115u

* tp_0 to tp_1, 9 units
XRtp_0_1     tp_0       tp_0_1     vss  rppd w=1u l=18.965u
XRtp_0_2     tp_0_1     tp_1       vss  rppd w=1u l=15.115u

* tp_1 to tp_2, 10 units
XRtp_1_1     tp_1       tp_1_1     vss  rppd w=1u l=18.965u
XRtp_1_2     tp_1_1     tp_2       vss  rppd w=1u l=18.965u

* tp_2 to tp_3, 12 units
XRtp_2_1     tp_2       tp_2_1     vss  rppd w=1u l=15.115u
XRtp_2_2     tp_2_1     tp_2_2     vss  rppd w=1u l=15.115u
XRtp_2_3     tp_2_2     tp_3       vss  rppd w=1u l=15.115u

* tp_3 to tp_4, 12 units
XRtp_3_1     tp_3       tp_3_1     vss  rppd w=1u l=15.115u
XRtp_3_2     tp_3_1     tp_3_2     vss  rppd w=1u l=15.115u
XRtp_3_3     tp_3_2     tp_4       vss  rppd w=1u l=15.115u

* tp_4 to tp_5, 14 units
XRtp_4_1     tp_4       tp_4_1     vss  rppd w=1u l=18.965u
XRtp_4_2     tp_4_1     tp_4_2     vss  rppd w=1u l=18.965u
XRtp_4_3     tp_4_2     tp_5       vss  rppd w=1u l=15.115u

* tp_5 to tp_6, 16 units
XRtp_5_1     tp_5       tp_5_1     vss  rppd w=1u l=15.115u
XRtp_5_2     tp_5_1     tp_5_2     vss  rppd w=1u l=15.115u
XRtp_5_3     tp_5_2     tp_5_3     vss  rppd w=1u l=15.115u
XRtp_5_4     tp_5_3     tp_6       vss  rppd w=1u l=15.115u

* tp_6 to tp_7, 17 units
XRtp_6_1     tp_6       tp_6_1     vss  rppd w=1u l=18.965u
XRtp_6_2     tp_6_1     tp_6_2     vss  rppd w=1u l=15.115u
XRtp_6_3     tp_6_2     tp_6_3     vss  rppd w=1u l=15.115u
XRtp_6_4     tp_6_3     tp_7       vss  rppd w=1u l=15.115u

* tp_7 to tp_8, 20 units
XRtp_7_1     tp_7       tp_7_1     vss  rppd w=1u l=18.965u
XRtp_7_2     tp_7_1     tp_7_2     vss  rppd w=1u l=18.965u
XRtp_7_3     tp_7_2     tp_7_3     vss  rppd w=1u l=18.965u
XRtp_7_4     tp_7_3     tp_8       vss  rppd w=1u l=18.965u

* tp_8 to tp_9, 21 units
XRtp_8_1     tp_8       tp_8_1     vss  rppd w=1u l=18.965u
XRtp_8_2     tp_8_1     tp_8_2     vss  rppd w=1u l=15.115u
XRtp_8_3     tp_8_2     tp_8_3     vss  rppd w=1u l=15.115u
XRtp_8_4     tp_8_3     tp_8_4     vss  rppd w=1u l=15.115u
XRtp_8_5     tp_8_4     tp_9       vss  rppd w=1u l=15.115u

* tp_9 to tp_10, 24 units
XRtp_9_1     tp_9       tp_9_1     vss  rppd w=1u l=18.965u
XRtp_9_2     tp_9_1     tp_9_2     vss  rppd w=1u l=18.965u
XRtp_9_3     tp_9_2     tp_9_3     vss  rppd w=1u l=18.965u
XRtp_9_4     tp_9_3     tp_9_4     vss  rppd w=1u l=18.965u
XRtp_9_5     tp_9_4     tp_10      vss  rppd w=1u l=15.115u

* tp_10 to tp_11, 27 units
XRtp_10_1    tp_10      tp_10_1    vss  rppd w=1u l=18.965u
XRtp_10_2    tp_10_1    tp_10_2    vss  rppd w=1u l=18.965u
XRtp_10_3    tp_10_2    tp_10_3    vss  rppd w=1u l=18.965u
XRtp_10_4    tp_10_3    tp_10_4    vss  rppd w=1u l=15.115u
XRtp_10_5    tp_10_4    tp_10_5    vss  rppd w=1u l=15.115u
XRtp_10_6    tp_10_5    tp_11      vss  rppd w=1u l=15.115u

* tp_11 to tp_12, 30 units
XRtp_11_1    tp_11      tp_11_1    vss  rppd w=1u l=18.965u
XRtp_11_2    tp_11_1    tp_11_2    vss  rppd w=1u l=18.965u
XRtp_11_3    tp_11_2    tp_11_3    vss  rppd w=1u l=18.965u
XRtp_11_4    tp_11_3    tp_11_4    vss  rppd w=1u l=18.965u
XRtp_11_5    tp_11_4    tp_11_5    vss  rppd w=1u l=18.965u
XRtp_11_6    tp_11_5    tp_12      vss  rppd w=1u l=18.965u

* tp_12 to tp_13, 33 units
XRtp_12_1    tp_12      tp_12_1    vss  rppd w=1u l=18.965u
XRtp_12_2    tp_12_1    tp_12_2    vss  rppd w=1u l=18.965u
XRtp_12_3    tp_12_2    tp_12_3    vss  rppd w=1u l=18.965u
XRtp_12_4    tp_12_3    tp_12_4    vss  rppd w=1u l=18.965u
XRtp_12_5    tp_12_4    tp_12_5    vss  rppd w=1u l=18.965u
XRtp_12_6    tp_12_5    tp_12_6    vss  rppd w=1u l=15.115u
XRtp_12_7    tp_12_6    tp_13      vss  rppd w=1u l=15.115u

* tp_13 to tp_14, 37 units
XRtp_13_1    tp_13      tp_13_1    vss  rppd w=1u l=18.965u
XRtp_13_2    tp_13_1    tp_13_2    vss  rppd w=1u l=18.965u
XRtp_13_3    tp_13_2    tp_13_3    vss  rppd w=1u l=18.965u
XRtp_13_4    tp_13_3    tp_13_4    vss  rppd w=1u l=18.965u
XRtp_13_5    tp_13_4    tp_13_5    vss  rppd w=1u l=18.965u
XRtp_13_6    tp_13_5    tp_13_6    vss  rppd w=1u l=15.115u
XRtp_13_7    tp_13_6    tp_13_7    vss  rppd w=1u l=15.115u
XRtp_13_8    tp_13_7    tp_14      vss  rppd w=1u l=15.115u

* tp_14 to tp_15, 41 units
XRtp_14_1    tp_14      tp_14_1    vss  rppd w=1u l=18.965u
XRtp_14_2    tp_14_1    tp_14_2    vss  rppd w=1u l=18.965u
XRtp_14_3    tp_14_2    tp_14_3    vss  rppd w=1u l=18.965u
XRtp_14_4    tp_14_3    tp_14_4    vss  rppd w=1u l=18.965u
XRtp_14_5    tp_14_4    tp_14_5    vss  rppd w=1u l=18.965u
XRtp_14_6    tp_14_5    tp_14_6    vss  rppd w=1u l=15.115u
XRtp_14_7    tp_14_6    tp_14_7    vss  rppd w=1u l=15.115u
XRtp_14_8    tp_14_7    tp_14_8    vss  rppd w=1u l=15.115u
XRtp_14_9    tp_14_8    tp_15      vss  rppd w=1u l=15.115u

* ---------------------------------------------------------------- top end
* tp_15 to vref, 709 units
XRtp_15_1    tp_15      tp_15_1    vss  rppd w=1u l=76.69u
XRtp_15_2    tp_15_1    tp_15_2    vss  rppd w=1u l=76.69u
XRtp_15_3    tp_15_2    tp_15_3    vss  rppd w=1u l=76.69u
XRtp_15_4    tp_15_3    tp_15_4    vss  rppd w=1u l=76.69u
XRtp_15_5    tp_15_4    tp_15_5    vss  rppd w=1u l=76.69u
XRtp_15_6    tp_15_5    tp_15_6    vss  rppd w=1u l=76.69u
XRtp_15_7    tp_15_6    tp_15_7    vss  rppd w=1u l=76.69u
XRtp_15_8    tp_15_7    tp_15_8    vss  rppd w=1u l=76.69u
XRtp_15_9    tp_15_8    tp_15_9    vss  rppd w=1u l=76.69u
XRtp_15_10   tp_15_9    tp_15_10   vss  rppd w=1u l=76.69u
XRtp_15_11   tp_15_10   tp_15_11   vss  rppd w=1u l=76.69u
XRtp_15_12   tp_15_11   tp_15_12   vss  rppd w=1u l=76.69u
XRtp_15_13   tp_15_12   tp_15_13   vss  rppd w=1u l=76.69u
XRtp_15_14   tp_15_13   tp_15_14   vss  rppd w=1u l=76.69u
XRtp_15_15   tp_15_14   tp_15_15   vss  rppd w=1u l=76.69u
XRtp_15_16   tp_15_15   tp_15_16   vss  rppd w=1u l=76.69u
XRtp_15_17   tp_15_16   tp_15_17   vss  rppd w=1u l=76.69u
XRtp_15_18   tp_15_17   tp_15_18   vss  rppd w=1u l=76.69u
XRtp_15_19   tp_15_18   tp_15_19   vss  rppd w=1u l=76.69u
XRtp_15_20   tp_15_19   tp_15_20   vss  rppd w=1u l=76.69u
XRtp_15_21   tp_15_20   tp_15_21   vss  rppd w=1u l=76.69u
XRtp_15_22   tp_15_21   tp_15_22   vss  rppd w=1u l=76.69u
XRtp_15_23   tp_15_22   tp_15_23   vss  rppd w=1u l=76.69u
XRtp_15_24   tp_15_23   tp_15_24   vss  rppd w=1u l=76.69u
XRtp_15_25   tp_15_24   tp_15_25   vss  rppd w=1u l=76.69u
XRtp_15_26   tp_15_25   tp_15_26   vss  rppd w=1u l=76.69u
XRtp_15_27   tp_15_26   tp_15_27   vss  rppd w=1u l=76.69u
XRtp_15_28   tp_15_27   tp_15_28   vss  rppd w=1u l=76.69u
XRtp_15_29   tp_15_28   tp_15_29   vss  rppd w=1u l=76.69u
XRtp_15_30   tp_15_29   tp_15_30   vss  rppd w=1u l=76.69u
XRtp_15_31   tp_15_30   tp_15_31   vss  rppd w=1u l=76.69u
XRtp_15_32   tp_15_31   tp_15_32   vss  rppd w=1u l=76.69u
XRtp_15_33   tp_15_32   tp_15_33   vss  rppd w=1u l=76.69u
XRtp_15_34   tp_15_33   tp_15_34   vss  rppd w=1u l=76.69u
XRtp_15_35   tp_15_34   tp_15_35   vss  rppd w=1u l=18.965u
XRtp_15_36   tp_15_35   tp_15_36   vss  rppd w=1u l=18.965u
XRtp_15_37   tp_15_36   tp_15_37   vss  rppd w=1u l=18.965u
XRtp_15_38   tp_15_37   tp_15_38   vss  rppd w=1u l=18.965u
XRtp_15_39   tp_15_38   tp_15_39   vss  rppd w=1u l=18.965u
XRtp_15_40   tp_15_39   vref       vss  rppd w=1u l=15.115u

.ends ladder
