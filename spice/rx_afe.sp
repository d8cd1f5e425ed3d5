* rx_afe
.subckt rx_afe rxp rxn ckp ckn cal
+ a_h2_0 a_h2_1 a_h2_2 a_h2_3 a_h2_4 a_h2_5 a_h3_0 a_h3_1 a_h3_2 a_h3_3 a_h3_4 a_h3_5 a_h4_0 a_h4_1 a_h4_2 a_h4_3 a_h4_4 a_h4_5
+ a_dc_0 a_dc_1 a_dc_2 a_dc_3 a_dc_4 a_dc_5 a_lev_0 a_lev_1 a_lev_2 a_lev_3 a_lev_4 a_lev_5
+ b_h2_0 b_h2_1 b_h2_2 b_h2_3 b_h2_4 b_h2_5 b_h3_0 b_h3_1 b_h3_2 b_h3_3 b_h3_4 b_h3_5 b_h4_0 b_h4_1 b_h4_2 b_h4_3 b_h4_4 b_h4_5
+ b_dc_0 b_dc_1 b_dc_2 b_dc_3 b_dc_4 b_dc_5 b_lev_0 b_lev_1 b_lev_2 b_lev_3 b_lev_4 b_lev_5
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7
+ eout0 eout1 eout2 eout3 eout4 eout5 eout6 eout7
+ clk250 vdd vss

* input and clocks
xfront rxp rxn cp cn nb vdd vss front_end
xclocks ckp ckn cka ckab ckb ckbb vdd vss clocks
xdivider cka ckab ckb ckbb ck500 ck500b ck250 ck250b clk250 lda ldb vdd vss divider

* divided clocks, 100 um to both demuxes
xwire_ck500 ck500 vss cparasitic c=25f
xwire_ck500b ck500b vss cparasitic c=25f
xwire_ck250 ck250 vss cparasitic c=25f
xwire_ck250b ck250b vss cparasitic c=25f

* code loads, 150 um along a detector's five DAC registers
xwire_lda lda vss cparasitic c=35f
xwire_ldb ldb vss cparasitic c=35f

* detectors, A on ckp rising and B on ckn rising
xdeta cp cn cal nb cka ckab dqb
+ a_h2_0 a_h2_1 a_h2_2 a_h2_3 a_h2_4 a_h2_5 a_h3_0 a_h3_1 a_h3_2 a_h3_3 a_h3_4 a_h3_5 a_h4_0 a_h4_1 a_h4_2 a_h4_3 a_h4_4 a_h4_5
+ a_dc_0 a_dc_1 a_dc_2 a_dc_3 a_dc_4 a_dc_5 a_lev_0 a_lev_1 a_lev_2 a_lev_3 a_lev_4 a_lev_5
+ lda dqa eqa vdd vss detector
xdetb cp cn cal nb ckb ckbb dqa
+ b_h2_0 b_h2_1 b_h2_2 b_h2_3 b_h2_4 b_h2_5 b_h3_0 b_h3_1 b_h3_2 b_h3_3 b_h3_4 b_h3_5 b_h4_0 b_h4_1 b_h4_2 b_h4_3 b_h4_4 b_h4_5
+ b_dc_0 b_dc_1 b_dc_2 b_dc_3 b_dc_4 b_dc_5 b_lev_0 b_lev_1 b_lev_2 b_lev_3 b_lev_4 b_lev_5
+ ldb dqb eqb vdd vss detector
* decisions across to the other detector and the demuxes, 80 um
xwire_dqa dqa vss cparasitic c=21f
xwire_dqb dqb vss cparasitic c=21f
xwire_eqa eqa vss cparasitic c=21f
xwire_eqb eqb vss cparasitic c=21f

* demultiplexers on one divider
xdata dqa dqb cka ckab ckb ckbb ck500 ck500b ck250 ck250b dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 vdd vss demux
xerror eqa eqb cka ckab ckb ckbb ck500 ck500b ck250 ck250b eout0 eout1 eout2 eout3 eout4 eout5 eout6 eout7 vdd vss demux

* outputs, 100 um to the logic
xwire_dout0 dout0 vss cparasitic c=25f
xwire_dout1 dout1 vss cparasitic c=25f
xwire_dout2 dout2 vss cparasitic c=25f
xwire_dout3 dout3 vss cparasitic c=25f
xwire_dout4 dout4 vss cparasitic c=25f
xwire_dout5 dout5 vss cparasitic c=25f
xwire_dout6 dout6 vss cparasitic c=25f
xwire_dout7 dout7 vss cparasitic c=25f
xwire_eout0 eout0 vss cparasitic c=25f
xwire_eout1 eout1 vss cparasitic c=25f
xwire_eout2 eout2 vss cparasitic c=25f
xwire_eout3 eout3 vss cparasitic c=25f
xwire_eout4 eout4 vss cparasitic c=25f
xwire_eout5 eout5 vss cparasitic c=25f
xwire_eout6 eout6 vss cparasitic c=25f
xwire_eout7 eout7 vss cparasitic c=25f
xwire_clk250 clk250 vss cparasitic c=25f
.ends rx_afe

* pads, termination, bias and CTLE
* The summing-node decks use this level too, so they load the front end as the lane does.
.subckt front_end rxp rxn cp cn nb vdd vss
xpad rxp rxn vdd vss rx_pad
xterm rxp rxn vcm vdd vss rx_term
xbias nb vdd vss bias
xctle rxp rxn cp cn nb vdd vss ctle

* pad to termination and CTLE, 100 um a side
xwire_rxp rxp vss cparasitic c=25f
xwire_rxn rxn vss cparasitic c=25f

* CTLE to both summers, 120 um a side
xwire_cp cp vss cparasitic c=29f
xwire_cn cn vss cparasitic c=29f
.ends front_end

* clock buffers and their routes
.subckt clocks ckp ckn cka ckab ckb ckbb vdd vss
xbuffer ckp ckn cka ckab ckb ckbb vdd vss clkbuf

* pads to the buffers, 100 um
xwire_ckp ckp vss cparasitic c=25f
xwire_ckn ckn vss cparasitic c=25f

* half-rate clocks, 200 um to a detector, the divider and both demuxes
xwire_cka cka vss cparasitic c=45f
xwire_ckab ckab vss cparasitic c=45f
xwire_ckb ckb vss cparasitic c=45f
xwire_ckbb ckbb vss cparasitic c=45f
.ends clocks
