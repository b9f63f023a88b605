* rx_prbs7_source
* PRBS7 seed 0x7f, 144 bits of 1250 ps from 2 ns. Regenerate with python3 benches/rx_prbs7_source.py.
.subckt rx_prbs7_source p n vss swing=0.1 common=0.2
vp p vss pwl(
+ 0.0p {common-swing/2}
+ 1937.5p {common-swing/2}
+ 2062.5p {common-swing/2}
+ 3187.5p {common-swing/2}
+ 3312.5p {common-swing/2}
+ 4437.5p {common-swing/2}
+ 4562.5p {common-swing/2}
+ 5687.5p {common-swing/2}
+ 5812.5p {common-swing/2}
+ 6937.5p {common-swing/2}
+ 7062.5p {common-swing/2}
+ 8187.5p {common-swing/2}
+ 8312.5p {common-swing/2}
+ 9437.5p {common-swing/2}
+ 9562.5p {common+swing/2}
+ 10687.5p {common+swing/2}
+ 10812.5p {common-swing/2}
+ 11937.5p {common-swing/2}
+ 12062.5p {common-swing/2}
+ 13187.5p {common-swing/2}
+ 13312.5p {common-swing/2}
+ 14437.5p {common-swing/2}
+ 14562.5p {common-swing/2}
+ 15687.5p {common-swing/2}
+ 15812.5p {common-swing/2}
+ 16937.5p {common-swing/2}
+ 17062.5p {common+swing/2}
+ 18187.5p {common+swing/2}
+ 18312.5p {common+swing/2}
+ 19437.5p {common+swing/2}
+ 19562.5p {common-swing/2}
+ 20687.5p {common-swing/2}
+ 20812.5p {common-swing/2}
+ 21937.5p {common-swing/2}
+ 22062.5p {common-swing/2}
+ 23187.5p {common-swing/2}
+ 23312.5p {common-swing/2}
+ 24437.5p {common-swing/2}
+ 24562.5p {common+swing/2}
+ 25687.5p {common+swing/2}
+ 25812.5p {common-swing/2}
+ 26937.5p {common-swing/2}
+ 27062.5p {common+swing/2}
+ 28187.5p {common+swing/2}
+ 28312.5p {common-swing/2}
+ 29437.5p {common-swing/2}
+ 29562.5p {common-swing/2}
+ 30687.5p {common-swing/2}
+ 30812.5p {common-swing/2}
+ 31937.5p {common-swing/2}
+ 32062.5p {common+swing/2}
+ 33187.5p {common+swing/2}
+ 33312.5p {common+swing/2}
+ 34437.5p {common+swing/2}
+ 34562.5p {common+swing/2}
+ 35687.5p {common+swing/2}
+ 35812.5p {common+swing/2}
+ 36937.5p {common+swing/2}
+ 37062.5p {common-swing/2}
+ 38187.5p {common-swing/2}
+ 38312.5p {common-swing/2}
+ 39437.5p {common-swing/2}
+ 39562.5p {common+swing/2}
+ 40687.5p {common+swing/2}
+ 40812.5p {common-swing/2}
+ 41937.5p {common-swing/2}
+ 42062.5p {common-swing/2}
+ 43187.5p {common-swing/2}
+ 43312.5p {common-swing/2}
+ 44437.5p {common-swing/2}
+ 44562.5p {common+swing/2}
+ 45687.5p {common+swing/2}
+ 45812.5p {common-swing/2}
+ 46937.5p {common-swing/2}
+ 47062.5p {common+swing/2}
+ 48187.5p {common+swing/2}
+ 48312.5p {common+swing/2}
+ 49437.5p {common+swing/2}
+ 49562.5p {common-swing/2}
+ 50687.5p {common-swing/2}
+ 50812.5p {common-swing/2}
+ 51937.5p {common-swing/2}
+ 52062.5p {common+swing/2}
+ 53187.5p {common+swing/2}
+ 53312.5p {common+swing/2}
+ 54437.5p {common+swing/2}
+ 54562.5p {common+swing/2}
+ 55687.5p {common+swing/2}
+ 55812.5p {common-swing/2}
+ 56937.5p {common-swing/2}
+ 57062.5p {common+swing/2}
+ 58187.5p {common+swing/2}
+ 58312.5p {common-swing/2}
+ 59437.5p {common-swing/2}
+ 59562.5p {common+swing/2}
+ 60687.5p {common+swing/2}
+ 60812.5p {common-swing/2}
+ 61937.5p {common-swing/2}
+ 62062.5p {common-swing/2}
+ 63187.5p {common-swing/2}
+ 63312.5p {common+swing/2}
+ 64437.5p {common+swing/2}
+ 64562.5p {common+swing/2}
+ 65687.5p {common+swing/2}
+ 65812.5p {common+swing/2}
+ 66937.5p {common+swing/2}
+ 67062.5p {common+swing/2}
+ 68187.5p {common+swing/2}
+ 68312.5p {common+swing/2}
+ 69437.5p {common+swing/2}
+ 69562.5p {common-swing/2}
+ 70687.5p {common-swing/2}
+ 70812.5p {common+swing/2}
+ 71937.5p {common+swing/2}
+ 72062.5p {common-swing/2}
+ 73187.5p {common-swing/2}
+ 73312.5p {common-swing/2}
+ 74437.5p {common-swing/2}
+ 74562.5p {common-swing/2}
+ 75687.5p {common-swing/2}
+ 75812.5p {common-swing/2}
+ 76937.5p {common-swing/2}
+ 77062.5p {common+swing/2}
+ 78187.5p {common+swing/2}
+ 78312.5p {common+swing/2}
+ 79437.5p {common+swing/2}
+ 79562.5p {common+swing/2}
+ 80687.5p {common+swing/2}
+ 80812.5p {common-swing/2}
+ 81937.5p {common-swing/2}
+ 82062.5p {common-swing/2}
+ 83187.5p {common-swing/2}
+ 83312.5p {common-swing/2}
+ 84437.5p {common-swing/2}
+ 84562.5p {common+swing/2}
+ 85687.5p {common+swing/2}
+ 85812.5p {common-swing/2}
+ 86937.5p {common-swing/2}
+ 87062.5p {common-swing/2}
+ 88187.5p {common-swing/2}
+ 88312.5p {common+swing/2}
+ 89437.5p {common+swing/2}
+ 89562.5p {common-swing/2}
+ 90687.5p {common-swing/2}
+ 90812.5p {common-swing/2}
+ 91937.5p {common-swing/2}
+ 92062.5p {common+swing/2}
+ 93187.5p {common+swing/2}
+ 93312.5p {common+swing/2}
+ 94437.5p {common+swing/2}
+ 94562.5p {common-swing/2}
+ 95687.5p {common-swing/2}
+ 95812.5p {common+swing/2}
+ 96937.5p {common+swing/2}
+ 97062.5p {common+swing/2}
+ 98187.5p {common+swing/2}
+ 98312.5p {common-swing/2}
+ 99437.5p {common-swing/2}
+ 99562.5p {common+swing/2}
+ 100687.5p {common+swing/2}
+ 100812.5p {common-swing/2}
+ 101937.5p {common-swing/2}
+ 102062.5p {common+swing/2}
+ 103187.5p {common+swing/2}
+ 103312.5p {common+swing/2}
+ 104437.5p {common+swing/2}
+ 104562.5p {common-swing/2}
+ 105687.5p {common-swing/2}
+ 105812.5p {common+swing/2}
+ 106937.5p {common+swing/2}
+ 107062.5p {common+swing/2}
+ 108187.5p {common+swing/2}
+ 108312.5p {common+swing/2}
+ 109437.5p {common+swing/2}
+ 109562.5p {common+swing/2}
+ 110687.5p {common+swing/2}
+ 110812.5p {common-swing/2}
+ 111937.5p {common-swing/2}
+ 112062.5p {common+swing/2}
+ 113187.5p {common+swing/2}
+ 113312.5p {common+swing/2}
+ 114437.5p {common+swing/2}
+ 114562.5p {common-swing/2}
+ 115687.5p {common-swing/2}
+ 115812.5p {common-swing/2}
+ 116937.5p {common-swing/2}
+ 117062.5p {common-swing/2}
+ 118187.5p {common-swing/2}
+ 118312.5p {common+swing/2}
+ 119437.5p {common+swing/2}
+ 119562.5p {common+swing/2}
+ 120687.5p {common+swing/2}
+ 120812.5p {common-swing/2}
+ 121937.5p {common-swing/2}
+ 122062.5p {common+swing/2}
+ 123187.5p {common+swing/2}
+ 123312.5p {common-swing/2}
+ 124437.5p {common-swing/2}
+ 124562.5p {common-swing/2}
+ 125687.5p {common-swing/2}
+ 125812.5p {common+swing/2}
+ 126937.5p {common+swing/2}
+ 127062.5p {common-swing/2}
+ 128187.5p {common-swing/2}
+ 128312.5p {common+swing/2}
+ 129437.5p {common+swing/2}
+ 129562.5p {common+swing/2}
+ 130687.5p {common+swing/2}
+ 130812.5p {common+swing/2}
+ 131937.5p {common+swing/2}
+ 132062.5p {common-swing/2}
+ 133187.5p {common-swing/2}
+ 133312.5p {common+swing/2}
+ 134437.5p {common+swing/2}
+ 134562.5p {common+swing/2}
+ 135687.5p {common+swing/2}
+ 135812.5p {common+swing/2}
+ 136937.5p {common+swing/2}
+ 137062.5p {common-swing/2}
+ 138187.5p {common-swing/2}
+ 138312.5p {common-swing/2}
+ 139437.5p {common-swing/2}
+ 139562.5p {common+swing/2}
+ 140687.5p {common+swing/2}
+ 140812.5p {common+swing/2}
+ 141937.5p {common+swing/2}
+ 142062.5p {common-swing/2}
+ 143187.5p {common-swing/2}
+ 143312.5p {common-swing/2}
+ 144437.5p {common-swing/2}
+ 144562.5p {common+swing/2}
+ 145687.5p {common+swing/2}
+ 145812.5p {common-swing/2}
+ 146937.5p {common-swing/2}
+ 147062.5p {common+swing/2}
+ 148187.5p {common+swing/2}
+ 148312.5p {common-swing/2}
+ 149437.5p {common-swing/2}
+ 149562.5p {common+swing/2}
+ 150687.5p {common+swing/2}
+ 150812.5p {common-swing/2}
+ 151937.5p {common-swing/2}
+ 152062.5p {common+swing/2}
+ 153187.5p {common+swing/2}
+ 153312.5p {common+swing/2}
+ 154437.5p {common+swing/2}
+ 154562.5p {common+swing/2}
+ 155687.5p {common+swing/2}
+ 155812.5p {common+swing/2}
+ 156937.5p {common+swing/2}
+ 157062.5p {common+swing/2}
+ 158187.5p {common+swing/2}
+ 158312.5p {common+swing/2}
+ 159437.5p {common+swing/2}
+ 159562.5p {common+swing/2}
+ 160687.5p {common+swing/2}
+ 160812.5p {common-swing/2}
+ 161937.5p {common-swing/2}
+ 162062.5p {common-swing/2}
+ 163187.5p {common-swing/2}
+ 163312.5p {common-swing/2}
+ 164437.5p {common-swing/2}
+ 164562.5p {common-swing/2}
+ 165687.5p {common-swing/2}
+ 165812.5p {common-swing/2}
+ 166937.5p {common-swing/2}
+ 167062.5p {common-swing/2}
+ 168187.5p {common-swing/2}
+ 168312.5p {common+swing/2}
+ 169437.5p {common+swing/2}
+ 169562.5p {common-swing/2}
+ 170687.5p {common-swing/2}
+ 170812.5p {common-swing/2}
+ 171937.5p {common-swing/2}
+ 172062.5p {common-swing/2}
+ 173187.5p {common-swing/2}
+ 173312.5p {common-swing/2}
+ 174437.5p {common-swing/2}
+ 174562.5p {common-swing/2}
+ 175687.5p {common-swing/2}
+ 175812.5p {common+swing/2}
+ 176937.5p {common+swing/2}
+ 177062.5p {common+swing/2}
+ 178187.5p {common+swing/2}
+ 178312.5p {common-swing/2}
+ 179437.5p {common-swing/2}
+ 179562.5p {common-swing/2}
+ 180687.5p {common-swing/2}
+ 180812.5p {common-swing/2}
+ )
vn n vss pwl(
+ 0.0p {common+swing/2}
+ 1937.5p {common+swing/2}
+ 2062.5p {common+swing/2}
+ 3187.5p {common+swing/2}
+ 3312.5p {common+swing/2}
+ 4437.5p {common+swing/2}
+ 4562.5p {common+swing/2}
+ 5687.5p {common+swing/2}
+ 5812.5p {common+swing/2}
+ 6937.5p {common+swing/2}
+ 7062.5p {common+swing/2}
+ 8187.5p {common+swing/2}
+ 8312.5p {common+swing/2}
+ 9437.5p {common+swing/2}
+ 9562.5p {common-swing/2}
+ 10687.5p {common-swing/2}
+ 10812.5p {common+swing/2}
+ 11937.5p {common+swing/2}
+ 12062.5p {common+swing/2}
+ 13187.5p {common+swing/2}
+ 13312.5p {common+swing/2}
+ 14437.5p {common+swing/2}
+ 14562.5p {common+swing/2}
+ 15687.5p {common+swing/2}
+ 15812.5p {common+swing/2}
+ 16937.5p {common+swing/2}
+ 17062.5p {common-swing/2}
+ 18187.5p {common-swing/2}
+ 18312.5p {common-swing/2}
+ 19437.5p {common-swing/2}
+ 19562.5p {common+swing/2}
+ 20687.5p {common+swing/2}
+ 20812.5p {common+swing/2}
+ 21937.5p {common+swing/2}
+ 22062.5p {common+swing/2}
+ 23187.5p {common+swing/2}
+ 23312.5p {common+swing/2}
+ 24437.5p {common+swing/2}
+ 24562.5p {common-swing/2}
+ 25687.5p {common-swing/2}
+ 25812.5p {common+swing/2}
+ 26937.5p {common+swing/2}
+ 27062.5p {common-swing/2}
+ 28187.5p {common-swing/2}
+ 28312.5p {common+swing/2}
+ 29437.5p {common+swing/2}
+ 29562.5p {common+swing/2}
+ 30687.5p {common+swing/2}
+ 30812.5p {common+swing/2}
+ 31937.5p {common+swing/2}
+ 32062.5p {common-swing/2}
+ 33187.5p {common-swing/2}
+ 33312.5p {common-swing/2}
+ 34437.5p {common-swing/2}
+ 34562.5p {common-swing/2}
+ 35687.5p {common-swing/2}
+ 35812.5p {common-swing/2}
+ 36937.5p {common-swing/2}
+ 37062.5p {common+swing/2}
+ 38187.5p {common+swing/2}
+ 38312.5p {common+swing/2}
+ 39437.5p {common+swing/2}
+ 39562.5p {common-swing/2}
+ 40687.5p {common-swing/2}
+ 40812.5p {common+swing/2}
+ 41937.5p {common+swing/2}
+ 42062.5p {common+swing/2}
+ 43187.5p {common+swing/2}
+ 43312.5p {common+swing/2}
+ 44437.5p {common+swing/2}
+ 44562.5p {common-swing/2}
+ 45687.5p {common-swing/2}
+ 45812.5p {common+swing/2}
+ 46937.5p {common+swing/2}
+ 47062.5p {common-swing/2}
+ 48187.5p {common-swing/2}
+ 48312.5p {common-swing/2}
+ 49437.5p {common-swing/2}
+ 49562.5p {common+swing/2}
+ 50687.5p {common+swing/2}
+ 50812.5p {common+swing/2}
+ 51937.5p {common+swing/2}
+ 52062.5p {common-swing/2}
+ 53187.5p {common-swing/2}
+ 53312.5p {common-swing/2}
+ 54437.5p {common-swing/2}
+ 54562.5p {common-swing/2}
+ 55687.5p {common-swing/2}
+ 55812.5p {common+swing/2}
+ 56937.5p {common+swing/2}
+ 57062.5p {common-swing/2}
+ 58187.5p {common-swing/2}
+ 58312.5p {common+swing/2}
+ 59437.5p {common+swing/2}
+ 59562.5p {common-swing/2}
+ 60687.5p {common-swing/2}
+ 60812.5p {common+swing/2}
+ 61937.5p {common+swing/2}
+ 62062.5p {common+swing/2}
+ 63187.5p {common+swing/2}
+ 63312.5p {common-swing/2}
+ 64437.5p {common-swing/2}
+ 64562.5p {common-swing/2}
+ 65687.5p {common-swing/2}
+ 65812.5p {common-swing/2}
+ 66937.5p {common-swing/2}
+ 67062.5p {common-swing/2}
+ 68187.5p {common-swing/2}
+ 68312.5p {common-swing/2}
+ 69437.5p {common-swing/2}
+ 69562.5p {common+swing/2}
+ 70687.5p {common+swing/2}
+ 70812.5p {common-swing/2}
+ 71937.5p {common-swing/2}
+ 72062.5p {common+swing/2}
+ 73187.5p {common+swing/2}
+ 73312.5p {common+swing/2}
+ 74437.5p {common+swing/2}
+ 74562.5p {common+swing/2}
+ 75687.5p {common+swing/2}
+ 75812.5p {common+swing/2}
+ 76937.5p {common+swing/2}
+ 77062.5p {common-swing/2}
+ 78187.5p {common-swing/2}
+ 78312.5p {common-swing/2}
+ 79437.5p {common-swing/2}
+ 79562.5p {common-swing/2}
+ 80687.5p {common-swing/2}
+ 80812.5p {common+swing/2}
+ 81937.5p {common+swing/2}
+ 82062.5p {common+swing/2}
+ 83187.5p {common+swing/2}
+ 83312.5p {common+swing/2}
+ 84437.5p {common+swing/2}
+ 84562.5p {common-swing/2}
+ 85687.5p {common-swing/2}
+ 85812.5p {common+swing/2}
+ 86937.5p {common+swing/2}
+ 87062.5p {common+swing/2}
+ 88187.5p {common+swing/2}
+ 88312.5p {common-swing/2}
+ 89437.5p {common-swing/2}
+ 89562.5p {common+swing/2}
+ 90687.5p {common+swing/2}
+ 90812.5p {common+swing/2}
+ 91937.5p {common+swing/2}
+ 92062.5p {common-swing/2}
+ 93187.5p {common-swing/2}
+ 93312.5p {common-swing/2}
+ 94437.5p {common-swing/2}
+ 94562.5p {common+swing/2}
+ 95687.5p {common+swing/2}
+ 95812.5p {common-swing/2}
+ 96937.5p {common-swing/2}
+ 97062.5p {common-swing/2}
+ 98187.5p {common-swing/2}
+ 98312.5p {common+swing/2}
+ 99437.5p {common+swing/2}
+ 99562.5p {common-swing/2}
+ 100687.5p {common-swing/2}
+ 100812.5p {common+swing/2}
+ 101937.5p {common+swing/2}
+ 102062.5p {common-swing/2}
+ 103187.5p {common-swing/2}
+ 103312.5p {common-swing/2}
+ 104437.5p {common-swing/2}
+ 104562.5p {common+swing/2}
+ 105687.5p {common+swing/2}
+ 105812.5p {common-swing/2}
+ 106937.5p {common-swing/2}
+ 107062.5p {common-swing/2}
+ 108187.5p {common-swing/2}
+ 108312.5p {common-swing/2}
+ 109437.5p {common-swing/2}
+ 109562.5p {common-swing/2}
+ 110687.5p {common-swing/2}
+ 110812.5p {common+swing/2}
+ 111937.5p {common+swing/2}
+ 112062.5p {common-swing/2}
+ 113187.5p {common-swing/2}
+ 113312.5p {common-swing/2}
+ 114437.5p {common-swing/2}
+ 114562.5p {common+swing/2}
+ 115687.5p {common+swing/2}
+ 115812.5p {common+swing/2}
+ 116937.5p {common+swing/2}
+ 117062.5p {common+swing/2}
+ 118187.5p {common+swing/2}
+ 118312.5p {common-swing/2}
+ 119437.5p {common-swing/2}
+ 119562.5p {common-swing/2}
+ 120687.5p {common-swing/2}
+ 120812.5p {common+swing/2}
+ 121937.5p {common+swing/2}
+ 122062.5p {common-swing/2}
+ 123187.5p {common-swing/2}
+ 123312.5p {common+swing/2}
+ 124437.5p {common+swing/2}
+ 124562.5p {common+swing/2}
+ 125687.5p {common+swing/2}
+ 125812.5p {common-swing/2}
+ 126937.5p {common-swing/2}
+ 127062.5p {common+swing/2}
+ 128187.5p {common+swing/2}
+ 128312.5p {common-swing/2}
+ 129437.5p {common-swing/2}
+ 129562.5p {common-swing/2}
+ 130687.5p {common-swing/2}
+ 130812.5p {common-swing/2}
+ 131937.5p {common-swing/2}
+ 132062.5p {common+swing/2}
+ 133187.5p {common+swing/2}
+ 133312.5p {common-swing/2}
+ 134437.5p {common-swing/2}
+ 134562.5p {common-swing/2}
+ 135687.5p {common-swing/2}
+ 135812.5p {common-swing/2}
+ 136937.5p {common-swing/2}
+ 137062.5p {common+swing/2}
+ 138187.5p {common+swing/2}
+ 138312.5p {common+swing/2}
+ 139437.5p {common+swing/2}
+ 139562.5p {common-swing/2}
+ 140687.5p {common-swing/2}
+ 140812.5p {common-swing/2}
+ 141937.5p {common-swing/2}
+ 142062.5p {common+swing/2}
+ 143187.5p {common+swing/2}
+ 143312.5p {common+swing/2}
+ 144437.5p {common+swing/2}
+ 144562.5p {common-swing/2}
+ 145687.5p {common-swing/2}
+ 145812.5p {common+swing/2}
+ 146937.5p {common+swing/2}
+ 147062.5p {common-swing/2}
+ 148187.5p {common-swing/2}
+ 148312.5p {common+swing/2}
+ 149437.5p {common+swing/2}
+ 149562.5p {common-swing/2}
+ 150687.5p {common-swing/2}
+ 150812.5p {common+swing/2}
+ 151937.5p {common+swing/2}
+ 152062.5p {common-swing/2}
+ 153187.5p {common-swing/2}
+ 153312.5p {common-swing/2}
+ 154437.5p {common-swing/2}
+ 154562.5p {common-swing/2}
+ 155687.5p {common-swing/2}
+ 155812.5p {common-swing/2}
+ 156937.5p {common-swing/2}
+ 157062.5p {common-swing/2}
+ 158187.5p {common-swing/2}
+ 158312.5p {common-swing/2}
+ 159437.5p {common-swing/2}
+ 159562.5p {common-swing/2}
+ 160687.5p {common-swing/2}
+ 160812.5p {common+swing/2}
+ 161937.5p {common+swing/2}
+ 162062.5p {common+swing/2}
+ 163187.5p {common+swing/2}
+ 163312.5p {common+swing/2}
+ 164437.5p {common+swing/2}
+ 164562.5p {common+swing/2}
+ 165687.5p {common+swing/2}
+ 165812.5p {common+swing/2}
+ 166937.5p {common+swing/2}
+ 167062.5p {common+swing/2}
+ 168187.5p {common+swing/2}
+ 168312.5p {common-swing/2}
+ 169437.5p {common-swing/2}
+ 169562.5p {common+swing/2}
+ 170687.5p {common+swing/2}
+ 170812.5p {common+swing/2}
+ 171937.5p {common+swing/2}
+ 172062.5p {common+swing/2}
+ 173187.5p {common+swing/2}
+ 173312.5p {common+swing/2}
+ 174437.5p {common+swing/2}
+ 174562.5p {common+swing/2}
+ 175687.5p {common+swing/2}
+ 175812.5p {common-swing/2}
+ 176937.5p {common-swing/2}
+ 177062.5p {common-swing/2}
+ 178187.5p {common-swing/2}
+ 178312.5p {common+swing/2}
+ 179437.5p {common+swing/2}
+ 179562.5p {common+swing/2}
+ 180687.5p {common+swing/2}
+ 180812.5p {common+swing/2}
+ )
.ends rx_prbs7_source
