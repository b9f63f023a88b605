# Lane energy charged to the wrong supplies

Thirty-one cml2cmos converters sat on vdd_pll. Seven of them were the other bits' demux clock converters and twenty-four were the dummies that balance the ring. The bit's own bias legs for the replica and the preamp were on vdd_pll as well, since the bias block has one supply. The PLL's power, of which the bit carries an eighth, therefore held other bits' load, and the bit's own bias was charged at an eighth of its value.

The other bits' demux clock converters are now on vdd_other, which is not counted. The dummies stay on vdd_pll and are stated as PLL load, because they exist only to balance the ring. The bench reads the drain currents of the two bias legs that feed the bit and moves their power from the PLL to the bit before the energy is formed. A unit test of the energy call swaps supplies in pairs and checks that the figure changes.
