* ARKOSE-BIAS bench channel banks

* Eight channels with their inputs at cm, each output through a current meter
.subckt ab_channel_bank vddch vss iout0 iout1 iout2 iout3 iout4 iout5 iout6 iout7 cm
Vm0 ch0 iout0 0
Xch0 vddch vss ch0 cm cm out0 ab_channel
Vm1 ch1 iout1 0
Xch1 vddch vss ch1 cm cm out1 ab_channel
Vm2 ch2 iout2 0
Xch2 vddch vss ch2 cm cm out2 ab_channel
Vm3 ch3 iout3 0
Xch3 vddch vss ch3 cm cm out3 ab_channel
Vm4 ch4 iout4 0
Xch4 vddch vss ch4 cm cm out4 ab_channel
Vm5 ch5 iout5 0
Xch5 vddch vss ch5 cm cm out5 ab_channel
Vm6 ch6 iout6 0
Xch6 vddch vss ch6 cm cm out6 ab_channel
Vm7 ch7 iout7 0
Xch7 vddch vss ch7 cm cm out7 ab_channel
.ends ab_channel_bank

* The same eight channels in unity feedback at DC and open at AC
* Keep the instances in the order of ab_channel_bank, so that a mismatch sample draws the same devices.
.subckt ab_channel_bank_ac vddch vss iout0 iout1 iout2 iout3 iout4 iout5 iout6 iout7 stim gout0 gout1 gout2 gout3 gout4 gout5 gout6 gout7
Vm0 ch0 iout0 0
Xch0 vddch vss ch0 stim fb0 gout0 ab_channel
Lfb0 gout0 fb0 1G
Cfb0 fb0 vss 1
Vm1 ch1 iout1 0
Xch1 vddch vss ch1 stim fb1 gout1 ab_channel
Lfb1 gout1 fb1 1G
Cfb1 fb1 vss 1
Vm2 ch2 iout2 0
Xch2 vddch vss ch2 stim fb2 gout2 ab_channel
Lfb2 gout2 fb2 1G
Cfb2 fb2 vss 1
Vm3 ch3 iout3 0
Xch3 vddch vss ch3 stim fb3 gout3 ab_channel
Lfb3 gout3 fb3 1G
Cfb3 fb3 vss 1
Vm4 ch4 iout4 0
Xch4 vddch vss ch4 stim fb4 gout4 ab_channel
Lfb4 gout4 fb4 1G
Cfb4 fb4 vss 1
Vm5 ch5 iout5 0
Xch5 vddch vss ch5 stim fb5 gout5 ab_channel
Lfb5 gout5 fb5 1G
Cfb5 fb5 vss 1
Vm6 ch6 iout6 0
Xch6 vddch vss ch6 stim fb6 gout6 ab_channel
Lfb6 gout6 fb6 1G
Cfb6 fb6 vss 1
Vm7 ch7 iout7 0
Xch7 vddch vss ch7 stim fb7 gout7 ab_channel
Lfb7 gout7 fb7 1G
Cfb7 fb7 vss 1
.ends ab_channel_bank_ac
