* TONES
* Written by tools/loop_tones.tcl (standard grid, 0.5 MHz bins); edit the grid there.
* Each tone starts from zero at its own delay, which sets its phase and spreads the peaks.
vtp1 tp1 op sin(0 {avc + avd} 7.5Meg 2.37405e-07)
vtn1 tn1 on sin(0 {avc - avd} 7.5Meg 2.37405e-07)
vtp2 tp2 tp1 sin(0 {avc + avd} 8.5Meg 1.82773e-07)
vtn2 tn2 tn1 sin(0 {avc - avd} 8.5Meg 1.82773e-07)
vtp3 tp3 tp2 sin(0 {avc + avd} 9.5Meg 2.44905e-07)
vtn3 tn3 tn2 sin(0 {avc - avd} 9.5Meg 2.44905e-07)
vtp4 tp4 tp3 sin(0 {avc + avd} 10.5Meg 1.99965e-07)
vtn4 tn4 tn3 sin(0 {avc - avd} 10.5Meg 1.99965e-07)
vtp5 tp5 tp4 sin(0 {avc + avd} 11.5Meg 1.62841e-07)
vtn5 tn5 tn4 sin(0 {avc - avd} 11.5Meg 1.62841e-07)
vtp6 tp6 tp5 sin(0 {avc + avd} 12.5Meg 2.11656e-07)
vtn6 tn6 tn5 sin(0 {avc - avd} 12.5Meg 2.11656e-07)
vtp7 tp7 tp6 sin(0 {avc + avd} 13.5Meg 1.79166e-07)
vtn7 tn7 tn6 sin(0 {avc - avd} 13.5Meg 1.79166e-07)
vtp8 tp8 tp7 sin(0 {avc + avd} 15.5Meg 2.15921e-07)
vtn8 tn8 tn7 sin(0 {avc - avd} 15.5Meg 2.15921e-07)
vtp9 tp9 tp8 sin(0 {avc + avd} 17.5Meg 1.87132e-07)
vtn9 tn9 tn8 sin(0 {avc - avd} 17.5Meg 1.87132e-07)
vtp10 tp10 tp9 sin(0 {avc + avd} 19.5Meg 1.64248e-07)
vtn10 tn10 tn9 sin(0 {avc - avd} 19.5Meg 1.64248e-07)
vtp11 tp11 tp10 sin(0 {avc + avd} 21.5Meg 1.92134e-07)
vtn11 tn11 tn10 sin(0 {avc - avd} 21.5Meg 1.92134e-07)
vtp12 tp12 tp11 sin(0 {avc + avd} 24.5Meg 1.71996e-07)
vtn12 tn12 tn11 sin(0 {avc - avd} 24.5Meg 1.71996e-07)
vtp13 tp13 tp12 sin(0 {avc + avd} 27.5Meg 1.56252e-07)
vtn13 tn13 tn12 sin(0 {avc - avd} 27.5Meg 1.56252e-07)
vtp14 tp14 tp13 sin(0 {avc + avd} 30.5Meg 1.76393e-07)
vtn14 tn14 tn13 sin(0 {avc - avd} 30.5Meg 1.76393e-07)
vtp15 tp15 tp14 sin(0 {avc + avd} 33.5Meg 1.63075e-07)
vtn15 tn15 tn14 sin(0 {avc - avd} 33.5Meg 1.63075e-07)
vtp16 tp16 tp15 sin(0 {avc + avd} 38.5Meg 1.78079e-07)
vtn16 tn16 tn15 sin(0 {avc - avd} 38.5Meg 1.78079e-07)
vtp17 tp17 tp16 sin(0 {avc + avd} 43.5Meg 1.66645e-07)
vtn17 tn17 tn16 sin(0 {avc - avd} 43.5Meg 1.66645e-07)
vtp18 tp18 tp17 sin(0 {avc + avd} 48.5Meg 1.57569e-07)
vtn18 tn18 tn17 sin(0 {avc - avd} 48.5Meg 1.57569e-07)
vtp19 tp19 tp18 sin(0 {avc + avd} 54.5Meg 1.68627e-07)
vtn19 tn19 tn18 sin(0 {avc - avd} 54.5Meg 1.68627e-07)
vtp20 tp20 tp19 sin(0 {avc + avd} 61.5Meg 1.60865e-07)
vtn20 tn20 tn19 sin(0 {avc - avd} 61.5Meg 1.60865e-07)
vtp21 tp21 tp20 sin(0 {avc + avd} 69.5Meg 1.69082e-07)
vtn21 tn21 tn20 sin(0 {avc - avd} 69.5Meg 1.69082e-07)
vtp22 tp22 tp21 sin(0 {avc + avd} 78.5Meg 1.62602e-07)
vtn22 tn22 tn21 sin(0 {avc - avd} 78.5Meg 1.62602e-07)
vtp23 tp23 tp22 sin(0 {avc + avd} 88.5Meg 1.57427e-07)
vtn23 tn23 tn22 sin(0 {avc - avd} 88.5Meg 1.57427e-07)
vtp24 tp24 tp23 sin(0 {avc + avd} 99.5Meg 1.6337e-07)
vtn24 tn24 tn23 sin(0 {avc - avd} 99.5Meg 1.6337e-07)
vtp25 tp25 tp24 sin(0 {avc + avd} 111.5Meg 1.59043e-07)
vtn25 tn25 tn24 sin(0 {avc - avd} 111.5Meg 1.59043e-07)
vtp26 tp26 tp25 sin(0 {avc + avd} 125.5Meg 1.55549e-07)
vtn26 tn26 tn25 sin(0 {avc - avd} 125.5Meg 1.55549e-07)
vtp27 tp27 tp26 sin(0 {avc + avd} 141.5Meg 1.59855e-07)
vtn27 tn27 tn26 sin(0 {avc - avd} 141.5Meg 1.59855e-07)
vtp28 tp28 tp27 sin(0 {avc + avd} 159.5Meg 1.56912e-07)
vtn28 tn28 tn27 sin(0 {avc - avd} 159.5Meg 1.56912e-07)
vtp29 tp29 tp28 sin(0 {avc + avd} 179.5Meg 1.60142e-07)
vtn29 tn29 tn28 sin(0 {avc - avd} 179.5Meg 1.60142e-07)
vtp30 tp30 tp29 sin(0 {avc + avd} 200.5Meg 1.57698e-07)
vtn30 tn30 tn29 sin(0 {avc - avd} 200.5Meg 1.57698e-07)
vtp31 tp31 tp30 sin(0 {avc + avd} 225.5Meg 1.55705e-07)
vtn31 tn31 tn30 sin(0 {avc - avd} 225.5Meg 1.55705e-07)
vtp32 tp32 tp31 sin(0 {avc + avd} 254.5Meg 1.58053e-07)
vtn32 tn32 tn31 sin(0 {avc - avd} 254.5Meg 1.58053e-07)
vtp33 tp33 tp32 sin(0 {avc + avd} 286.5Meg 1.56379e-07)
vtn33 tn33 tn32 sin(0 {avc - avd} 286.5Meg 1.56379e-07)
vtp34 tp34 tp33 sin(0 {avc + avd} 321.5Meg 1.55041e-07)
vtn34 tn34 tn33 sin(0 {avc - avd} 321.5Meg 1.55041e-07)
vtp35 tp35 tp34 sin(0 {avc + avd} 361.5Meg 1.56746e-07)
vtn35 tn35 tn34 sin(0 {avc - avd} 361.5Meg 1.56746e-07)
vtp36 tp36 tp35 sin(0 {avc + avd} 406.5Meg 1.55613e-07)
vtn36 tn36 tn35 sin(0 {avc - avd} 406.5Meg 1.55613e-07)
vtp37 tp37 tp36 sin(0 {avc + avd} 456.5Meg 1.569e-07)
vtn37 tn37 tn36 sin(0 {avc - avd} 456.5Meg 1.569e-07)
vtp38 tp38 tp37 sin(0 {avc + avd} 513.5Meg 1.55945e-07)
vtn38 tn38 tn37 sin(0 {avc - avd} 513.5Meg 1.55945e-07)
vtp39 tp39 tp38 sin(0 {avc + avd} 578.5Meg 1.55179e-07)
vtn39 tn39 tn38 sin(0 {avc - avd} 578.5Meg 1.55179e-07)
vtp40 mp tp39 sin(0 {avc + avd} 650.5Meg 1.56109e-07)
vtn40 mn tn39 sin(0 {avc - avd} 650.5Meg 1.56109e-07)
itp1 0 mp sin(0 {aic + aid} 7.5Meg 2.37405e-07)
itn1 0 mn sin(0 {aic - aid} 7.5Meg 2.37405e-07)
itp2 0 mp sin(0 {aic + aid} 8.5Meg 1.82773e-07)
itn2 0 mn sin(0 {aic - aid} 8.5Meg 1.82773e-07)
itp3 0 mp sin(0 {aic + aid} 9.5Meg 2.44905e-07)
itn3 0 mn sin(0 {aic - aid} 9.5Meg 2.44905e-07)
itp4 0 mp sin(0 {aic + aid} 10.5Meg 1.99965e-07)
itn4 0 mn sin(0 {aic - aid} 10.5Meg 1.99965e-07)
itp5 0 mp sin(0 {aic + aid} 11.5Meg 1.62841e-07)
itn5 0 mn sin(0 {aic - aid} 11.5Meg 1.62841e-07)
itp6 0 mp sin(0 {aic + aid} 12.5Meg 2.11656e-07)
itn6 0 mn sin(0 {aic - aid} 12.5Meg 2.11656e-07)
itp7 0 mp sin(0 {aic + aid} 13.5Meg 1.79166e-07)
itn7 0 mn sin(0 {aic - aid} 13.5Meg 1.79166e-07)
itp8 0 mp sin(0 {aic + aid} 15.5Meg 2.15921e-07)
itn8 0 mn sin(0 {aic - aid} 15.5Meg 2.15921e-07)
itp9 0 mp sin(0 {aic + aid} 17.5Meg 1.87132e-07)
itn9 0 mn sin(0 {aic - aid} 17.5Meg 1.87132e-07)
itp10 0 mp sin(0 {aic + aid} 19.5Meg 1.64248e-07)
itn10 0 mn sin(0 {aic - aid} 19.5Meg 1.64248e-07)
itp11 0 mp sin(0 {aic + aid} 21.5Meg 1.92134e-07)
itn11 0 mn sin(0 {aic - aid} 21.5Meg 1.92134e-07)
itp12 0 mp sin(0 {aic + aid} 24.5Meg 1.71996e-07)
itn12 0 mn sin(0 {aic - aid} 24.5Meg 1.71996e-07)
itp13 0 mp sin(0 {aic + aid} 27.5Meg 1.56252e-07)
itn13 0 mn sin(0 {aic - aid} 27.5Meg 1.56252e-07)
itp14 0 mp sin(0 {aic + aid} 30.5Meg 1.76393e-07)
itn14 0 mn sin(0 {aic - aid} 30.5Meg 1.76393e-07)
itp15 0 mp sin(0 {aic + aid} 33.5Meg 1.63075e-07)
itn15 0 mn sin(0 {aic - aid} 33.5Meg 1.63075e-07)
itp16 0 mp sin(0 {aic + aid} 38.5Meg 1.78079e-07)
itn16 0 mn sin(0 {aic - aid} 38.5Meg 1.78079e-07)
itp17 0 mp sin(0 {aic + aid} 43.5Meg 1.66645e-07)
itn17 0 mn sin(0 {aic - aid} 43.5Meg 1.66645e-07)
itp18 0 mp sin(0 {aic + aid} 48.5Meg 1.57569e-07)
itn18 0 mn sin(0 {aic - aid} 48.5Meg 1.57569e-07)
itp19 0 mp sin(0 {aic + aid} 54.5Meg 1.68627e-07)
itn19 0 mn sin(0 {aic - aid} 54.5Meg 1.68627e-07)
itp20 0 mp sin(0 {aic + aid} 61.5Meg 1.60865e-07)
itn20 0 mn sin(0 {aic - aid} 61.5Meg 1.60865e-07)
itp21 0 mp sin(0 {aic + aid} 69.5Meg 1.69082e-07)
itn21 0 mn sin(0 {aic - aid} 69.5Meg 1.69082e-07)
itp22 0 mp sin(0 {aic + aid} 78.5Meg 1.62602e-07)
itn22 0 mn sin(0 {aic - aid} 78.5Meg 1.62602e-07)
itp23 0 mp sin(0 {aic + aid} 88.5Meg 1.57427e-07)
itn23 0 mn sin(0 {aic - aid} 88.5Meg 1.57427e-07)
itp24 0 mp sin(0 {aic + aid} 99.5Meg 1.6337e-07)
itn24 0 mn sin(0 {aic - aid} 99.5Meg 1.6337e-07)
itp25 0 mp sin(0 {aic + aid} 111.5Meg 1.59043e-07)
itn25 0 mn sin(0 {aic - aid} 111.5Meg 1.59043e-07)
itp26 0 mp sin(0 {aic + aid} 125.5Meg 1.55549e-07)
itn26 0 mn sin(0 {aic - aid} 125.5Meg 1.55549e-07)
itp27 0 mp sin(0 {aic + aid} 141.5Meg 1.59855e-07)
itn27 0 mn sin(0 {aic - aid} 141.5Meg 1.59855e-07)
itp28 0 mp sin(0 {aic + aid} 159.5Meg 1.56912e-07)
itn28 0 mn sin(0 {aic - aid} 159.5Meg 1.56912e-07)
itp29 0 mp sin(0 {aic + aid} 179.5Meg 1.60142e-07)
itn29 0 mn sin(0 {aic - aid} 179.5Meg 1.60142e-07)
itp30 0 mp sin(0 {aic + aid} 200.5Meg 1.57698e-07)
itn30 0 mn sin(0 {aic - aid} 200.5Meg 1.57698e-07)
itp31 0 mp sin(0 {aic + aid} 225.5Meg 1.55705e-07)
itn31 0 mn sin(0 {aic - aid} 225.5Meg 1.55705e-07)
itp32 0 mp sin(0 {aic + aid} 254.5Meg 1.58053e-07)
itn32 0 mn sin(0 {aic - aid} 254.5Meg 1.58053e-07)
itp33 0 mp sin(0 {aic + aid} 286.5Meg 1.56379e-07)
itn33 0 mn sin(0 {aic - aid} 286.5Meg 1.56379e-07)
itp34 0 mp sin(0 {aic + aid} 321.5Meg 1.55041e-07)
itn34 0 mn sin(0 {aic - aid} 321.5Meg 1.55041e-07)
itp35 0 mp sin(0 {aic + aid} 361.5Meg 1.56746e-07)
itn35 0 mn sin(0 {aic - aid} 361.5Meg 1.56746e-07)
itp36 0 mp sin(0 {aic + aid} 406.5Meg 1.55613e-07)
itn36 0 mn sin(0 {aic - aid} 406.5Meg 1.55613e-07)
itp37 0 mp sin(0 {aic + aid} 456.5Meg 1.569e-07)
itn37 0 mn sin(0 {aic - aid} 456.5Meg 1.569e-07)
itp38 0 mp sin(0 {aic + aid} 513.5Meg 1.55945e-07)
itn38 0 mn sin(0 {aic - aid} 513.5Meg 1.55945e-07)
itp39 0 mp sin(0 {aic + aid} 578.5Meg 1.55179e-07)
itn39 0 mn sin(0 {aic - aid} 578.5Meg 1.55179e-07)
itp40 0 mp sin(0 {aic + aid} 650.5Meg 1.56109e-07)
itn40 0 mn sin(0 {aic - aid} 650.5Meg 1.56109e-07)

.control
set window_start = 4e-07
set window_stop = 2.4e-06
echo "4e-07 2.4e-06" > loop_tones.txt
echo "7.5e+06" >> loop_tones.txt
echo "8.5e+06" >> loop_tones.txt
echo "9.5e+06" >> loop_tones.txt
echo "1.05e+07" >> loop_tones.txt
echo "1.15e+07" >> loop_tones.txt
echo "1.25e+07" >> loop_tones.txt
echo "1.35e+07" >> loop_tones.txt
echo "1.55e+07" >> loop_tones.txt
echo "1.75e+07" >> loop_tones.txt
echo "1.95e+07" >> loop_tones.txt
echo "2.15e+07" >> loop_tones.txt
echo "2.45e+07" >> loop_tones.txt
echo "2.75e+07" >> loop_tones.txt
echo "3.05e+07" >> loop_tones.txt
echo "3.35e+07" >> loop_tones.txt
echo "3.85e+07" >> loop_tones.txt
echo "4.35e+07" >> loop_tones.txt
echo "4.85e+07" >> loop_tones.txt
echo "5.45e+07" >> loop_tones.txt
echo "6.15e+07" >> loop_tones.txt
echo "6.95e+07" >> loop_tones.txt
echo "7.85e+07" >> loop_tones.txt
echo "8.85e+07" >> loop_tones.txt
echo "9.95e+07" >> loop_tones.txt
echo "1.115e+08" >> loop_tones.txt
echo "1.255e+08" >> loop_tones.txt
echo "1.415e+08" >> loop_tones.txt
echo "1.595e+08" >> loop_tones.txt
echo "1.795e+08" >> loop_tones.txt
echo "2.005e+08" >> loop_tones.txt
echo "2.255e+08" >> loop_tones.txt
echo "2.545e+08" >> loop_tones.txt
echo "2.865e+08" >> loop_tones.txt
echo "3.215e+08" >> loop_tones.txt
echo "3.615e+08" >> loop_tones.txt
echo "4.065e+08" >> loop_tones.txt
echo "4.565e+08" >> loop_tones.txt
echo "5.135e+08" >> loop_tones.txt
echo "5.785e+08" >> loop_tones.txt
echo "6.505e+08" >> loop_tones.txt
.endc
