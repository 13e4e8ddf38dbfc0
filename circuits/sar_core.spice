* Sampler, CDAC, drivers and comparator, with the kit buffers that face the logic
.subckt sar_core vinp vinn sample_in comp_clk_in dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 dac8 dac9
+ comp_p comp_n vref vdd vss

* LOGIC TO ANALOG
xbsample sample sample_in vdd vss sg13g2_buf_1
xbcclk comp_clk comp_clk_in vdd vss sg13g2_buf_1
xbd0 d0 dac0 vdd vss sg13g2_buf_1
xbd1 d1 dac1 vdd vss sg13g2_buf_1
xbd2 d2 dac2 vdd vss sg13g2_buf_1
xbd3 d3 dac3 vdd vss sg13g2_buf_1
xbd4 d4 dac4 vdd vss sg13g2_buf_1
xbd5 d5 dac5 vdd vss sg13g2_buf_1
xbd6 d6 dac6 vdd vss sg13g2_buf_1
xbd7 d7 dac7 vdd vss sg13g2_buf_1
xbd8 d8 dac8 vdd vss sg13g2_buf_1
xbd9 d9 dac9 vdd vss sg13g2_buf_1

* CONVERTER
xsampler vinp vinn topp topn sample vdd vss sampler
xcdac topp topn bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 bp9 bn0 bn1 bn2 bn3 bn4 bn5 bn6 bn7 bn8 bn9 vss cdac
xdriver d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 bp9
+ bn0 bn1 bn2 bn3 bn4 bn5 bn6 bn7 bn8 bn9 vref vdd vss cdac_driver
xcomparator topp topn comp_clk outp outn vdd vss comparator

* ANALOG TO LOGIC
xbcompp comp_p outp vdd vss sg13g2_buf_1
xbcompn comp_n outn vdd vss sg13g2_buf_1
.ends sar_core
