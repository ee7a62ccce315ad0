* written by tools/agree_stimulus.py, do not edit
* pin sources of int1_agree, to be fed through the bench's 1 kohm pin resistors

* input, moved in phi2 while the input switches are open
vinp inp_src 0 pwl(0n 0.84 23620n 0.84 23640n 0.8398 24620n 0.8398 24640n 0.83925 25620n 0.83925 25640n 0.83835 26620n 0.83835 26640n 0.83705
+ 27620n 0.83705 27640n 0.8354 28620n 0.8354 28640n 0.83335 29620n 0.83335 29640n 0.831 30620n 0.831 30640n 0.82825 31620n 0.82825
+ 31640n 0.82515 32620n 0.82515 32640n 0.82175 33620n 0.82175 33640n 0.81795 34620n 0.81795 34640n 0.81385 35620n 0.81385 35640n 0.8094
+ 36620n 0.8094 36640n 0.80465 37620n 0.80465 37640n 0.79955 38620n 0.79955 38640n 0.79415 39620n 0.79415 39640n 0.7885 40620n 0.7885
+ 40640n 0.7825 41620n 0.7825 41640n 0.77625 42620n 0.77625 42640n 0.7697 43620n 0.7697 43640n 0.7629 44620n 0.7629 44640n 0.75585
+ 45620n 0.75585 45640n 0.7486 46620n 0.7486 46640n 0.74105 47620n 0.74105 47640n 0.73335 48620n 0.73335 48640n 0.7254 49620n 0.7254
+ 49640n 0.71725 50620n 0.71725 50640n 0.70895 51620n 0.70895 51640n 0.7005 52620n 0.7005 52640n 0.69185 53620n 0.69185 53640n 0.68305
+ 54620n 0.68305 54640n 0.67415 55620n 0.67415 55640n 0.66515 56620n 0.66515 56640n 0.65605 57620n 0.65605 57640n 0.6468 58620n 0.6468
+ 58640n 0.63755 59620n 0.63755 59640n 0.6282 60620n 0.6282 60640n 0.61885 61620n 0.61885 61640n 0.6094 62620n 0.6094 62640n 0.6
+ 63620n 0.6 63640n 0.5906 64620n 0.5906 64640n 0.58115 65620n 0.58115 65640n 0.5718 66620n 0.5718 66640n 0.56245 67620n 0.56245
+ 67640n 0.5532 68620n 0.5532 68640n 0.54395 69620n 0.54395 69640n 0.53485 70620n 0.53485 70640n 0.52585 71620n 0.52585 71640n 0.51695
+ 72620n 0.51695 72640n 0.50815 73620n 0.50815 73640n 0.4995 74620n 0.4995 74640n 0.49105 75620n 0.49105 75640n 0.48275 76620n 0.48275
+ 76640n 0.4746 77620n 0.4746 77640n 0.46665 78620n 0.46665 78640n 0.45895 79620n 0.45895 79640n 0.4514 80620n 0.4514 80640n 0.44415
+ 81620n 0.44415 81640n 0.4371 82620n 0.4371 82640n 0.4303 83620n 0.4303 83640n 0.42375 84620n 0.42375 84640n 0.4175 85620n 0.4175
+ 85640n 0.4115 86620n 0.4115 86640n 0.40585 87620n 0.40585 87640n 0.40045 88620n 0.40045 88640n 0.39535 89620n 0.39535 89640n 0.3906
+ 90620n 0.3906 90640n 0.38615 91620n 0.38615 91640n 0.38205 92620n 0.38205 92640n 0.37825 93620n 0.37825 93640n 0.37485 94620n 0.37485
+ 94640n 0.37175 95620n 0.37175 95640n 0.369 96620n 0.369 96640n 0.36665 97620n 0.36665 97640n 0.3646 98620n 0.3646 98640n 0.36295
+ 99620n 0.36295 99640n 0.36165 100620n 0.36165 100640n 0.36075 101620n 0.36075 101640n 0.3602 102620n 0.3602 102640n 0.36 103620n 0.36
+ 103640n 0.3602 104620n 0.3602 104640n 0.36075 105620n 0.36075 105640n 0.36165 106620n 0.36165 106640n 0.36295 107620n 0.36295 107640n 0.3646
+ 108620n 0.3646 108640n 0.36665 109620n 0.36665 109640n 0.369 110620n 0.369 110640n 0.37175 111620n 0.37175 111640n 0.37485 112620n 0.37485
+ 112640n 0.37825 113620n 0.37825 113640n 0.38205 114620n 0.38205 114640n 0.38615 115620n 0.38615 115640n 0.3906 116620n 0.3906 116640n 0.39535
+ 117620n 0.39535 117640n 0.40045 118620n 0.40045 118640n 0.40585 119620n 0.40585 119640n 0.4115 120620n 0.4115 120640n 0.4175 121620n 0.4175
+ 121640n 0.42375 122620n 0.42375 122640n 0.4303 123620n 0.4303 123640n 0.4371 124620n 0.4371 124640n 0.44415 125620n 0.44415 125640n 0.4514
+ 126620n 0.4514 126640n 0.45895 127620n 0.45895 127640n 0.46665 128620n 0.46665 128640n 0.4746 129620n 0.4746 129640n 0.48275 130620n 0.48275
+ 130640n 0.49105 131620n 0.49105 131640n 0.4995 132620n 0.4995 132640n 0.50815 133620n 0.50815 133640n 0.51695 134620n 0.51695 134640n 0.52585
+ 135620n 0.52585 135640n 0.53485 136620n 0.53485 136640n 0.54395 137620n 0.54395 137640n 0.5532 138620n 0.5532 138640n 0.56245 139620n 0.56245
+ 139640n 0.5718 140620n 0.5718 140640n 0.58115 141620n 0.58115 141640n 0.5906 142620n 0.5906 142640n 0.6 143620n 0.6 143640n 0.6094
+ 144620n 0.6094 144640n 0.61885 145620n 0.61885 145640n 0.6282 146620n 0.6282 146640n 0.63755 147620n 0.63755 147640n 0.6468 148620n 0.6468
+ 148640n 0.65605 149620n 0.65605 149640n 0.66515 150620n 0.66515 150640n 0.67415 151620n 0.67415 151640n 0.68305 152620n 0.68305 152640n 0.69185
+ 153620n 0.69185 153640n 0.7005 154620n 0.7005 154640n 0.70895 155620n 0.70895 155640n 0.71725 156620n 0.71725 156640n 0.7254 157620n 0.7254
+ 157640n 0.73335 158620n 0.73335 158640n 0.74105 159620n 0.74105 159640n 0.7486 160620n 0.7486 160640n 0.75585 161620n 0.75585 161640n 0.7629
+ 162620n 0.7629 162640n 0.7697 163620n 0.7697 163640n 0.77625 164620n 0.77625 164640n 0.7825 165620n 0.7825 165640n 0.7885 166620n 0.7885
+ 166640n 0.79415 167620n 0.79415 167640n 0.79955 168620n 0.79955 168640n 0.80465 169620n 0.80465 169640n 0.8094 170620n 0.8094 170640n 0.81385
+ 171620n 0.81385 171640n 0.81795 172620n 0.81795 172640n 0.82175 173620n 0.82175 173640n 0.82515 174620n 0.82515 174640n 0.82825 175620n 0.82825
+ 175640n 0.831 176620n 0.831 176640n 0.83335 177620n 0.83335 177640n 0.8354 178620n 0.8354 178640n 0.83705 179620n 0.83705 179640n 0.83835
+ 180620n 0.83835 180640n 0.83925 181620n 0.83925 181640n 0.8398 182620n 0.8398 182640n 0.84 183620n 0.84 183640n 0.8398 184620n 0.8398
+ 184640n 0.83925 185620n 0.83925 185640n 0.83835 186620n 0.83835 186640n 0.83705 187620n 0.83705 187640n 0.8354 188620n 0.8354 188640n 0.83335
+ 189620n 0.83335 189640n 0.831 190620n 0.831 190640n 0.82825 191620n 0.82825 191640n 0.82515 192620n 0.82515 192640n 0.82175 193620n 0.82175
+ 193640n 0.81795 194620n 0.81795 194640n 0.81385 195620n 0.81385 195640n 0.8094 196620n 0.8094 196640n 0.80465 197620n 0.80465 197640n 0.79955
+ 198620n 0.79955 198640n 0.79415 199620n 0.79415 199640n 0.7885 200620n 0.7885 200640n 0.7825 201620n 0.7825 201640n 0.77625 202620n 0.77625
+ 202640n 0.7697 203620n 0.7697 203640n 0.7629 204620n 0.7629 204640n 0.75585 205620n 0.75585 205640n 0.7486 206620n 0.7486 206640n 0.74105
+ 207620n 0.74105 207640n 0.73335 208620n 0.73335 208640n 0.7254 209620n 0.7254 209640n 0.71725 210620n 0.71725 210640n 0.70895 211620n 0.70895
+ 211640n 0.7005 212620n 0.7005 212640n 0.69185 213620n 0.69185 213640n 0.68305 214620n 0.68305 214640n 0.67415 215620n 0.67415 215640n 0.66515
+ 216620n 0.66515 216640n 0.65605 217620n 0.65605 217640n 0.6468 218620n 0.6468 218640n 0.63755 219620n 0.63755 219640n 0.6282 220620n 0.6282
+ 220640n 0.61885 221620n 0.61885 221640n 0.6094 223800n 0.6094)
vinn inn_src 0 pwl(0n 0.36 23620n 0.36 23640n 0.3602 24620n 0.3602 24640n 0.36075 25620n 0.36075 25640n 0.36165 26620n 0.36165 26640n 0.36295
+ 27620n 0.36295 27640n 0.3646 28620n 0.3646 28640n 0.36665 29620n 0.36665 29640n 0.369 30620n 0.369 30640n 0.37175 31620n 0.37175
+ 31640n 0.37485 32620n 0.37485 32640n 0.37825 33620n 0.37825 33640n 0.38205 34620n 0.38205 34640n 0.38615 35620n 0.38615 35640n 0.3906
+ 36620n 0.3906 36640n 0.39535 37620n 0.39535 37640n 0.40045 38620n 0.40045 38640n 0.40585 39620n 0.40585 39640n 0.4115 40620n 0.4115
+ 40640n 0.4175 41620n 0.4175 41640n 0.42375 42620n 0.42375 42640n 0.4303 43620n 0.4303 43640n 0.4371 44620n 0.4371 44640n 0.44415
+ 45620n 0.44415 45640n 0.4514 46620n 0.4514 46640n 0.45895 47620n 0.45895 47640n 0.46665 48620n 0.46665 48640n 0.4746 49620n 0.4746
+ 49640n 0.48275 50620n 0.48275 50640n 0.49105 51620n 0.49105 51640n 0.4995 52620n 0.4995 52640n 0.50815 53620n 0.50815 53640n 0.51695
+ 54620n 0.51695 54640n 0.52585 55620n 0.52585 55640n 0.53485 56620n 0.53485 56640n 0.54395 57620n 0.54395 57640n 0.5532 58620n 0.5532
+ 58640n 0.56245 59620n 0.56245 59640n 0.5718 60620n 0.5718 60640n 0.58115 61620n 0.58115 61640n 0.5906 62620n 0.5906 62640n 0.6
+ 63620n 0.6 63640n 0.6094 64620n 0.6094 64640n 0.61885 65620n 0.61885 65640n 0.6282 66620n 0.6282 66640n 0.63755 67620n 0.63755
+ 67640n 0.6468 68620n 0.6468 68640n 0.65605 69620n 0.65605 69640n 0.66515 70620n 0.66515 70640n 0.67415 71620n 0.67415 71640n 0.68305
+ 72620n 0.68305 72640n 0.69185 73620n 0.69185 73640n 0.7005 74620n 0.7005 74640n 0.70895 75620n 0.70895 75640n 0.71725 76620n 0.71725
+ 76640n 0.7254 77620n 0.7254 77640n 0.73335 78620n 0.73335 78640n 0.74105 79620n 0.74105 79640n 0.7486 80620n 0.7486 80640n 0.75585
+ 81620n 0.75585 81640n 0.7629 82620n 0.7629 82640n 0.7697 83620n 0.7697 83640n 0.77625 84620n 0.77625 84640n 0.7825 85620n 0.7825
+ 85640n 0.7885 86620n 0.7885 86640n 0.79415 87620n 0.79415 87640n 0.79955 88620n 0.79955 88640n 0.80465 89620n 0.80465 89640n 0.8094
+ 90620n 0.8094 90640n 0.81385 91620n 0.81385 91640n 0.81795 92620n 0.81795 92640n 0.82175 93620n 0.82175 93640n 0.82515 94620n 0.82515
+ 94640n 0.82825 95620n 0.82825 95640n 0.831 96620n 0.831 96640n 0.83335 97620n 0.83335 97640n 0.8354 98620n 0.8354 98640n 0.83705
+ 99620n 0.83705 99640n 0.83835 100620n 0.83835 100640n 0.83925 101620n 0.83925 101640n 0.8398 102620n 0.8398 102640n 0.84 103620n 0.84
+ 103640n 0.8398 104620n 0.8398 104640n 0.83925 105620n 0.83925 105640n 0.83835 106620n 0.83835 106640n 0.83705 107620n 0.83705 107640n 0.8354
+ 108620n 0.8354 108640n 0.83335 109620n 0.83335 109640n 0.831 110620n 0.831 110640n 0.82825 111620n 0.82825 111640n 0.82515 112620n 0.82515
+ 112640n 0.82175 113620n 0.82175 113640n 0.81795 114620n 0.81795 114640n 0.81385 115620n 0.81385 115640n 0.8094 116620n 0.8094 116640n 0.80465
+ 117620n 0.80465 117640n 0.79955 118620n 0.79955 118640n 0.79415 119620n 0.79415 119640n 0.7885 120620n 0.7885 120640n 0.7825 121620n 0.7825
+ 121640n 0.77625 122620n 0.77625 122640n 0.7697 123620n 0.7697 123640n 0.7629 124620n 0.7629 124640n 0.75585 125620n 0.75585 125640n 0.7486
+ 126620n 0.7486 126640n 0.74105 127620n 0.74105 127640n 0.73335 128620n 0.73335 128640n 0.7254 129620n 0.7254 129640n 0.71725 130620n 0.71725
+ 130640n 0.70895 131620n 0.70895 131640n 0.7005 132620n 0.7005 132640n 0.69185 133620n 0.69185 133640n 0.68305 134620n 0.68305 134640n 0.67415
+ 135620n 0.67415 135640n 0.66515 136620n 0.66515 136640n 0.65605 137620n 0.65605 137640n 0.6468 138620n 0.6468 138640n 0.63755 139620n 0.63755
+ 139640n 0.6282 140620n 0.6282 140640n 0.61885 141620n 0.61885 141640n 0.6094 142620n 0.6094 142640n 0.6 143620n 0.6 143640n 0.5906
+ 144620n 0.5906 144640n 0.58115 145620n 0.58115 145640n 0.5718 146620n 0.5718 146640n 0.56245 147620n 0.56245 147640n 0.5532 148620n 0.5532
+ 148640n 0.54395 149620n 0.54395 149640n 0.53485 150620n 0.53485 150640n 0.52585 151620n 0.52585 151640n 0.51695 152620n 0.51695 152640n 0.50815
+ 153620n 0.50815 153640n 0.4995 154620n 0.4995 154640n 0.49105 155620n 0.49105 155640n 0.48275 156620n 0.48275 156640n 0.4746 157620n 0.4746
+ 157640n 0.46665 158620n 0.46665 158640n 0.45895 159620n 0.45895 159640n 0.4514 160620n 0.4514 160640n 0.44415 161620n 0.44415 161640n 0.4371
+ 162620n 0.4371 162640n 0.4303 163620n 0.4303 163640n 0.42375 164620n 0.42375 164640n 0.4175 165620n 0.4175 165640n 0.4115 166620n 0.4115
+ 166640n 0.40585 167620n 0.40585 167640n 0.40045 168620n 0.40045 168640n 0.39535 169620n 0.39535 169640n 0.3906 170620n 0.3906 170640n 0.38615
+ 171620n 0.38615 171640n 0.38205 172620n 0.38205 172640n 0.37825 173620n 0.37825 173640n 0.37485 174620n 0.37485 174640n 0.37175 175620n 0.37175
+ 175640n 0.369 176620n 0.369 176640n 0.36665 177620n 0.36665 177640n 0.3646 178620n 0.3646 178640n 0.36295 179620n 0.36295 179640n 0.36165
+ 180620n 0.36165 180640n 0.36075 181620n 0.36075 181640n 0.3602 182620n 0.3602 182640n 0.36 183620n 0.36 183640n 0.3602 184620n 0.3602
+ 184640n 0.36075 185620n 0.36075 185640n 0.36165 186620n 0.36165 186640n 0.36295 187620n 0.36295 187640n 0.3646 188620n 0.3646 188640n 0.36665
+ 189620n 0.36665 189640n 0.369 190620n 0.369 190640n 0.37175 191620n 0.37175 191640n 0.37485 192620n 0.37485 192640n 0.37825 193620n 0.37825
+ 193640n 0.38205 194620n 0.38205 194640n 0.38615 195620n 0.38615 195640n 0.3906 196620n 0.3906 196640n 0.39535 197620n 0.39535 197640n 0.40045
+ 198620n 0.40045 198640n 0.40585 199620n 0.40585 199640n 0.4115 200620n 0.4115 200640n 0.4175 201620n 0.4175 201640n 0.42375 202620n 0.42375
+ 202640n 0.4303 203620n 0.4303 203640n 0.4371 204620n 0.4371 204640n 0.44415 205620n 0.44415 205640n 0.4514 206620n 0.4514 206640n 0.45895
+ 207620n 0.45895 207640n 0.46665 208620n 0.46665 208640n 0.4746 209620n 0.4746 209640n 0.48275 210620n 0.48275 210640n 0.49105 211620n 0.49105
+ 211640n 0.4995 212620n 0.4995 212640n 0.50815 213620n 0.50815 213640n 0.51695 214620n 0.51695 214640n 0.52585 215620n 0.52585 215640n 0.53485
+ 216620n 0.53485 216640n 0.54395 217620n 0.54395 217640n 0.5532 218620n 0.5532 218640n 0.56245 219620n 0.56245 219640n 0.5718 220620n 0.5718
+ 220640n 0.58115 221620n 0.58115 221640n 0.5906 223800n 0.5906)

* reset and chop, moved in the phi2 ahead of their cycle, where they gate nothing
vrst rst_src 0 pwl(0n {vdd} 23700n {vdd} 23701n 0 122700n 0 122701n {vdd} 123700n {vdd} 123701n 0 223800n 0)
vchop chop_src 0 pwl(0n 0 122700n 0 122701n {vdd} 223800n {vdd})

* dac decision, moved in phi1 of its own cycle while p2d holds the selects off
vplus plus_src 0 pwl(0n {vdd} 24200n {vdd} 24201n 0 26200n 0 26201n {vdd} 41200n {vdd} 41201n 0 42200n 0 42201n {vdd}
+ 43200n {vdd} 43201n 0 44200n 0 44201n {vdd} 48200n {vdd} 48201n 0 49200n 0 49201n {vdd} 52200n {vdd}
+ 52201n 0 53200n 0 53201n {vdd} 54200n {vdd} 54201n 0 55200n 0 55201n {vdd} 58200n {vdd} 58201n 0
+ 60200n 0 60201n {vdd} 63200n {vdd} 63201n 0 65200n 0 65201n {vdd} 66200n {vdd} 66201n 0 67200n 0
+ 67201n {vdd} 68200n {vdd} 68201n 0 69200n 0 69201n {vdd} 70200n {vdd} 70201n 0 71200n 0 71201n {vdd}
+ 72200n {vdd} 72201n 0 74200n 0 74201n {vdd} 75200n {vdd} 75201n 0 77200n 0 77201n {vdd} 78200n {vdd}
+ 78201n 0 80200n 0 80201n {vdd} 81200n {vdd} 81201n 0 85200n 0 85201n {vdd} 86200n {vdd} 86201n 0
+ 88200n 0 88201n {vdd} 89200n {vdd} 89201n 0 97200n 0 97201n {vdd} 98200n {vdd} 98201n 0 105200n 0
+ 105201n {vdd} 106200n {vdd} 106201n 0 115200n 0 115201n {vdd} 116200n {vdd} 116201n 0 121200n 0 121201n {vdd}
+ 122200n {vdd} 122201n 0 123200n 0 123201n {vdd} 124200n {vdd} 124201n 0 126200n 0 126201n {vdd} 132200n {vdd}
+ 132201n 0 134200n 0 134201n {vdd} 137200n {vdd} 137201n 0 138200n 0 138201n {vdd} 139200n {vdd} 139201n 0
+ 140200n 0 140201n {vdd} 142200n {vdd} 142201n 0 143200n 0 143201n {vdd} 144200n {vdd} 144201n 0 146200n 0
+ 146201n {vdd} 148200n {vdd} 148201n 0 149200n 0 149201n {vdd} 150200n {vdd} 150201n 0 153200n 0 153201n {vdd}
+ 155200n {vdd} 155201n 0 158200n 0 158201n {vdd} 159200n {vdd} 159201n 0 161200n 0 161201n {vdd} 162200n {vdd}
+ 162201n 0 166200n 0 166201n {vdd} 167200n {vdd} 167201n 0 170200n 0 170201n {vdd} 171200n {vdd} 171201n 0
+ 179200n 0 179201n {vdd} 180200n {vdd} 180201n 0 187200n 0 187201n {vdd} 188200n {vdd} 188201n 0 198200n 0
+ 198201n {vdd} 199200n {vdd} 199201n 0 201200n 0 201201n {vdd} 202200n {vdd} 202201n 0 209200n 0 209201n {vdd}
+ 211200n {vdd} 211201n 0 215200n 0 215201n {vdd} 217200n {vdd} 217201n 0 220200n 0 220201n {vdd} 221200n {vdd}
+ 221201n 0 222200n 0 222201n {vdd} 223800n {vdd})
