* TONES
* Written by tools/loop_tones.tcl (fine grid, 0.25 MHz bins); edit the grid there.
* Each tone starts from zero at its own delay, which sets its phase and spreads the peaks.
vtp1 tp1 op sin(0 {avc + avd} 7.75Meg 2.34746e-07)
vtn1 tn1 on sin(0 {avc - avd} 7.75Meg 2.34746e-07)
vtp2 tp2 tp1 sin(0 {avc + avd} 8.25Meg 1.83614e-07)
vtn2 tn2 tn1 sin(0 {avc - avd} 8.25Meg 1.83614e-07)
vtp3 tp3 tp2 sin(0 {avc + avd} 8.75Meg 2.52612e-07)
vtn3 tn3 tn2 sin(0 {avc - avd} 8.75Meg 2.52612e-07)
vtp4 tp4 tp3 sin(0 {avc + avd} 9.25Meg 2.06042e-07)
vtn4 tn4 tn3 sin(0 {avc - avd} 9.25Meg 2.06042e-07)
vtp5 tp5 tp4 sin(0 {avc + avd} 9.75Meg 1.64248e-07)
vtn5 tn5 tn4 sin(0 {avc - avd} 9.75Meg 1.64248e-07)
vtp6 tp6 tp5 sin(0 {avc + avd} 10.25Meg 2.24093e-07)
vtn6 tn6 tn5 sin(0 {avc - avd} 10.25Meg 2.24093e-07)
vtp7 tp7 tp6 sin(0 {avc + avd} 10.75Meg 1.85348e-07)
vtn7 tn7 tn6 sin(0 {avc - avd} 10.75Meg 1.85348e-07)
vtp8 tp8 tp7 sin(0 {avc + avd} 11.25Meg 2.38935e-07)
vtn8 tn8 tn7 sin(0 {avc - avd} 11.25Meg 2.38935e-07)
vtp9 tp9 tp8 sin(0 {avc + avd} 11.75Meg 2.02856e-07)
vtn9 tn9 tn8 sin(0 {avc - avd} 11.75Meg 2.02856e-07)
vtp10 tp10 tp9 sin(0 {avc + avd} 12.25Meg 1.69722e-07)
vtn10 tn10 tn9 sin(0 {avc - avd} 12.25Meg 1.69722e-07)
vtp11 tp11 tp10 sin(0 {avc + avd} 12.75Meg 2.17618e-07)
vtn11 tn11 tn10 sin(0 {avc - avd} 12.75Meg 2.17618e-07)
vtp12 tp12 tp11 sin(0 {avc + avd} 13.25Meg 1.86427e-07)
vtn12 tn12 tn11 sin(0 {avc - avd} 13.25Meg 1.86427e-07)
vtp13 tp13 tp12 sin(0 {avc + avd} 13.75Meg 1.57505e-07)
vtn13 tn13 tn12 sin(0 {avc - avd} 13.75Meg 1.57505e-07)
vtp14 tp14 tp13 sin(0 {avc + avd} 14.75Meg 1.99236e-07)
vtn14 tn14 tn13 sin(0 {avc - avd} 14.75Meg 1.99236e-07)
vtp15 tp15 tp14 sin(0 {avc + avd} 15.75Meg 1.72175e-07)
vtn15 tn15 tn14 sin(0 {avc - avd} 15.75Meg 1.72175e-07)
vtp16 tp16 tp15 sin(0 {avc + avd} 16.75Meg 2.08047e-07)
vtn16 tn16 tn15 sin(0 {avc - avd} 16.75Meg 2.08047e-07)
vtp17 tp17 tp16 sin(0 {avc + avd} 17.75Meg 1.8354e-07)
vtn17 tn17 tn16 sin(0 {avc - avd} 17.75Meg 1.8354e-07)
vtp18 tp18 tp17 sin(0 {avc + avd} 18.75Meg 1.61646e-07)
vtn18 tn18 tn17 sin(0 {avc - avd} 18.75Meg 1.61646e-07)
vtp19 tp19 tp18 sin(0 {avc + avd} 19.75Meg 1.92602e-07)
vtn19 tn19 tn18 sin(0 {avc - avd} 19.75Meg 1.92602e-07)
vtp20 tp20 tp19 sin(0 {avc + avd} 20.75Meg 1.72382e-07)
vtn20 tn20 tn19 sin(0 {avc - avd} 20.75Meg 1.72382e-07)
vtp21 tp21 tp20 sin(0 {avc + avd} 22.25Meg 1.98987e-07)
vtn21 tn21 tn20 sin(0 {avc - avd} 22.25Meg 1.98987e-07)
vtp22 tp22 tp21 sin(0 {avc + avd} 23.75Meg 1.80126e-07)
vtn22 tn22 tn21 sin(0 {avc - avd} 23.75Meg 1.80126e-07)
vtp23 tp23 tp22 sin(0 {avc + avd} 25.25Meg 1.63506e-07)
vtn23 tn23 tn22 sin(0 {avc - avd} 25.25Meg 1.63506e-07)
vtp24 tp24 tp23 sin(0 {avc + avd} 26.75Meg 1.86133e-07)
vtn24 tn24 tn23 sin(0 {avc - avd} 26.75Meg 1.86133e-07)
vtp25 tp25 tp24 sin(0 {avc + avd} 28.25Meg 1.70959e-07)
vtn25 tn25 tn24 sin(0 {avc - avd} 28.25Meg 1.70959e-07)
vtp26 tp26 tp25 sin(0 {avc + avd} 30.25Meg 1.57277e-07)
vtn26 tn26 tn25 sin(0 {avc - avd} 30.25Meg 1.57277e-07)
vtp27 tp27 tp26 sin(0 {avc + avd} 31.75Meg 1.76635e-07)
vtn27 tn27 tn26 sin(0 {avc - avd} 31.75Meg 1.76635e-07)
vtp28 tp28 tp27 sin(0 {avc + avd} 33.25Meg 1.64171e-07)
vtn28 tn28 tn27 sin(0 {avc - avd} 33.25Meg 1.64171e-07)
vtp29 tp29 tp28 sin(0 {avc + avd} 34.75Meg 1.81561e-07)
vtn29 tn29 tn28 sin(0 {avc - avd} 34.75Meg 1.81561e-07)
vtp30 tp30 tp29 sin(0 {avc + avd} 37.25Meg 1.69524e-07)
vtn30 tn30 tn29 sin(0 {avc - avd} 37.25Meg 1.69524e-07)
vtp31 tp31 tp30 sin(0 {avc + avd} 39.25Meg 1.59052e-07)
vtn31 tn31 tn30 sin(0 {avc - avd} 39.25Meg 1.59052e-07)
vtp32 tp32 tp31 sin(0 {avc + avd} 41.75Meg 1.73613e-07)
vtn32 tn32 tn31 sin(0 {avc - avd} 41.75Meg 1.73613e-07)
vtp33 tp33 tp32 sin(0 {avc + avd} 44.75Meg 1.6383e-07)
vtn33 tn33 tn32 sin(0 {avc - avd} 44.75Meg 1.6383e-07)
vtp34 tp34 tp33 sin(0 {avc + avd} 47.75Meg 1.55276e-07)
vtn34 tn34 tn33 sin(0 {avc - avd} 47.75Meg 1.55276e-07)
vtp35 tp35 tp34 sin(0 {avc + avd} 50.75Meg 1.67437e-07)
vtn35 tn35 tn34 sin(0 {avc - avd} 50.75Meg 1.67437e-07)
vtp36 tp36 tp35 sin(0 {avc + avd} 52.75Meg 1.59725e-07)
vtn36 tn36 tn35 sin(0 {avc - avd} 52.75Meg 1.59725e-07)
vtp37 tp37 tp36 sin(0 {avc + avd} 55.75Meg 1.70556e-07)
vtn37 tn37 tn36 sin(0 {avc - avd} 55.75Meg 1.70556e-07)
vtp38 tp38 tp37 sin(0 {avc + avd} 59.75Meg 1.63122e-07)
vtn38 tn38 tn37 sin(0 {avc - avd} 59.75Meg 1.63122e-07)
vtp39 tp39 tp38 sin(0 {avc + avd} 63.25Meg 1.56634e-07)
vtn39 tn39 tn38 sin(0 {avc - avd} 63.25Meg 1.56634e-07)
vtp40 tp40 tp39 sin(0 {avc + avd} 67.25Meg 1.65727e-07)
vtn40 tn40 tn39 sin(0 {avc - avd} 67.25Meg 1.65727e-07)
vtp41 tp41 tp40 sin(0 {avc + avd} 70.75Meg 1.59797e-07)
vtn41 tn41 tn40 sin(0 {avc - avd} 70.75Meg 1.59797e-07)
vtp42 tp42 tp41 sin(0 {avc + avd} 74.75Meg 1.67808e-07)
vtn42 tn42 tn41 sin(0 {avc - avd} 74.75Meg 1.67808e-07)
vtp43 tp43 tp42 sin(0 {avc + avd} 79.25Meg 1.62261e-07)
vtn43 tn43 tn42 sin(0 {avc - avd} 79.25Meg 1.62261e-07)
vtp44 tp44 tp43 sin(0 {avc + avd} 84.25Meg 1.57297e-07)
vtn44 tn44 tn43 sin(0 {avc - avd} 84.25Meg 1.57297e-07)
vtp45 tp45 tp44 sin(0 {avc + avd} 89.75Meg 1.64042e-07)
vtn45 tn45 tn44 sin(0 {avc - avd} 89.75Meg 1.64042e-07)
vtp46 tp46 tp45 sin(0 {avc + avd} 95.75Meg 1.59486e-07)
vtn46 tn46 tn45 sin(0 {avc - avd} 95.75Meg 1.59486e-07)
vtp47 tp47 tp46 sin(0 {avc + avd} 102.25Meg 1.55466e-07)
vtn47 tn47 tn46 sin(0 {avc - avd} 102.25Meg 1.55466e-07)
vtp48 tp48 tp47 sin(0 {avc + avd} 108.75Meg 1.61121e-07)
vtn48 tn48 tn47 sin(0 {avc - avd} 108.75Meg 1.61121e-07)
vtp49 tp49 tp48 sin(0 {avc + avd} 115.75Meg 1.57451e-07)
vtn49 tn49 tn48 sin(0 {avc - avd} 115.75Meg 1.57451e-07)
vtp50 tp50 tp49 sin(0 {avc + avd} 122.75Meg 1.62346e-07)
vtn50 tn50 tn49 sin(0 {avc - avd} 122.75Meg 1.62346e-07)
vtp51 tp51 tp50 sin(0 {avc + avd} 130.25Meg 1.5899e-07)
vtn51 tn51 tn50 sin(0 {avc - avd} 130.25Meg 1.5899e-07)
vtp52 tp52 tp51 sin(0 {avc + avd} 137.75Meg 1.56e-07)
vtn52 tn52 tn51 sin(0 {avc - avd} 137.75Meg 1.56e-07)
vtp53 tp53 tp52 sin(0 {avc + avd} 146.75Meg 1.6015e-07)
vtn53 tn53 tn52 sin(0 {avc - avd} 146.75Meg 1.6015e-07)
vtp54 tp54 tp53 sin(0 {avc + avd} 156.25Meg 1.57393e-07)
vtn54 tn54 tn53 sin(0 {avc - avd} 156.25Meg 1.57393e-07)
vtp55 tp55 tp54 sin(0 {avc + avd} 166.75Meg 1.60948e-07)
vtn55 tn55 tn54 sin(0 {avc - avd} 166.75Meg 1.60948e-07)
vtp56 tp56 tp55 sin(0 {avc + avd} 177.25Meg 1.58441e-07)
vtn56 tn56 tn55 sin(0 {avc - avd} 177.25Meg 1.58441e-07)
vtp57 tp57 tp56 sin(0 {avc + avd} 188.25Meg 1.56211e-07)
vtn57 tn57 tn56 sin(0 {avc - avd} 188.25Meg 1.56211e-07)
vtp58 tp58 tp57 sin(0 {avc + avd} 200.75Meg 1.59214e-07)
vtn58 tn58 tn57 sin(0 {avc - avd} 200.75Meg 1.59214e-07)
vtp59 tp59 tp58 sin(0 {avc + avd} 213.25Meg 1.57176e-07)
vtn59 tn59 tn58 sin(0 {avc - avd} 213.25Meg 1.57176e-07)
vtp60 tp60 tp59 sin(0 {avc + avd} 226.75Meg 1.55362e-07)
vtn60 tn60 tn59 sin(0 {avc - avd} 226.75Meg 1.55362e-07)
vtp61 tp61 tp60 sin(0 {avc + avd} 241.25Meg 1.57902e-07)
vtn61 tn61 tn60 sin(0 {avc - avd} 241.25Meg 1.57902e-07)
vtp62 tp62 tp61 sin(0 {avc + avd} 255.25Meg 1.56246e-07)
vtn62 tn62 tn61 sin(0 {avc - avd} 255.25Meg 1.56246e-07)
vtp63 tp63 tp62 sin(0 {avc + avd} 270.75Meg 1.58458e-07)
vtn63 tn63 tn62 sin(0 {avc - avd} 270.75Meg 1.58458e-07)
vtp64 tp64 tp63 sin(0 {avc + avd} 287.75Meg 1.56926e-07)
vtn64 tn64 tn63 sin(0 {avc - avd} 287.75Meg 1.56926e-07)
vtp65 tp65 tp64 sin(0 {avc + avd} 305.75Meg 1.55563e-07)
vtn65 tn65 tn64 sin(0 {avc - avd} 305.75Meg 1.55563e-07)
vtp66 tp66 tp65 sin(0 {avc + avd} 324.75Meg 1.57433e-07)
vtn66 tn66 tn65 sin(0 {avc - avd} 324.75Meg 1.57433e-07)
vtp67 tp67 tp66 sin(0 {avc + avd} 345.25Meg 1.56183e-07)
vtn67 tn67 tn66 sin(0 {avc - avd} 345.25Meg 1.56183e-07)
vtp68 tp68 tp67 sin(0 {avc + avd} 366.75Meg 1.55072e-07)
vtn68 tn68 tn67 sin(0 {avc - avd} 366.75Meg 1.55072e-07)
vtp69 tp69 tp68 sin(0 {avc + avd} 389.75Meg 1.56653e-07)
vtn69 tn69 tn68 sin(0 {avc - avd} 389.75Meg 1.56653e-07)
vtp70 tp70 tp69 sin(0 {avc + avd} 414.25Meg 1.55633e-07)
vtn70 tn70 tn69 sin(0 {avc - avd} 414.25Meg 1.55633e-07)
vtp71 tp71 tp70 sin(0 {avc + avd} 439.75Meg 1.57002e-07)
vtn71 tn71 tn70 sin(0 {avc - avd} 439.75Meg 1.57002e-07)
vtp72 tp72 tp71 sin(0 {avc + avd} 466.75Meg 1.56068e-07)
vtn72 tn72 tn71 sin(0 {avc - avd} 466.75Meg 1.56068e-07)
vtp73 tp73 tp72 sin(0 {avc + avd} 495.75Meg 1.55235e-07)
vtn73 tn73 tn72 sin(0 {avc - avd} 495.75Meg 1.55235e-07)
vtp74 tp74 tp73 sin(0 {avc + avd} 526.25Meg 1.56396e-07)
vtn74 tn74 tn73 sin(0 {avc - avd} 526.25Meg 1.56396e-07)
vtp75 tp75 tp74 sin(0 {avc + avd} 559.25Meg 1.5563e-07)
vtn75 tn75 tn74 sin(0 {avc - avd} 559.25Meg 1.5563e-07)
vtp76 tp76 tp75 sin(0 {avc + avd} 594.25Meg 1.56633e-07)
vtn76 tn76 tn75 sin(0 {avc - avd} 594.25Meg 1.56633e-07)
vtp77 tp77 tp76 sin(0 {avc + avd} 630.75Meg 1.55933e-07)
vtn77 tn77 tn76 sin(0 {avc - avd} 630.75Meg 1.55933e-07)
vtp78 mp tp77 sin(0 {avc + avd} 670.75Meg 1.55308e-07)
vtn78 mn tn77 sin(0 {avc - avd} 670.75Meg 1.55308e-07)
itp1 0 mp sin(0 {aic + aid} 7.75Meg 2.34746e-07)
itn1 0 mn sin(0 {aic - aid} 7.75Meg 2.34746e-07)
itp2 0 mp sin(0 {aic + aid} 8.25Meg 1.83614e-07)
itn2 0 mn sin(0 {aic - aid} 8.25Meg 1.83614e-07)
itp3 0 mp sin(0 {aic + aid} 8.75Meg 2.52612e-07)
itn3 0 mn sin(0 {aic - aid} 8.75Meg 2.52612e-07)
itp4 0 mp sin(0 {aic + aid} 9.25Meg 2.06042e-07)
itn4 0 mn sin(0 {aic - aid} 9.25Meg 2.06042e-07)
itp5 0 mp sin(0 {aic + aid} 9.75Meg 1.64248e-07)
itn5 0 mn sin(0 {aic - aid} 9.75Meg 1.64248e-07)
itp6 0 mp sin(0 {aic + aid} 10.25Meg 2.24093e-07)
itn6 0 mn sin(0 {aic - aid} 10.25Meg 2.24093e-07)
itp7 0 mp sin(0 {aic + aid} 10.75Meg 1.85348e-07)
itn7 0 mn sin(0 {aic - aid} 10.75Meg 1.85348e-07)
itp8 0 mp sin(0 {aic + aid} 11.25Meg 2.38935e-07)
itn8 0 mn sin(0 {aic - aid} 11.25Meg 2.38935e-07)
itp9 0 mp sin(0 {aic + aid} 11.75Meg 2.02856e-07)
itn9 0 mn sin(0 {aic - aid} 11.75Meg 2.02856e-07)
itp10 0 mp sin(0 {aic + aid} 12.25Meg 1.69722e-07)
itn10 0 mn sin(0 {aic - aid} 12.25Meg 1.69722e-07)
itp11 0 mp sin(0 {aic + aid} 12.75Meg 2.17618e-07)
itn11 0 mn sin(0 {aic - aid} 12.75Meg 2.17618e-07)
itp12 0 mp sin(0 {aic + aid} 13.25Meg 1.86427e-07)
itn12 0 mn sin(0 {aic - aid} 13.25Meg 1.86427e-07)
itp13 0 mp sin(0 {aic + aid} 13.75Meg 1.57505e-07)
itn13 0 mn sin(0 {aic - aid} 13.75Meg 1.57505e-07)
itp14 0 mp sin(0 {aic + aid} 14.75Meg 1.99236e-07)
itn14 0 mn sin(0 {aic - aid} 14.75Meg 1.99236e-07)
itp15 0 mp sin(0 {aic + aid} 15.75Meg 1.72175e-07)
itn15 0 mn sin(0 {aic - aid} 15.75Meg 1.72175e-07)
itp16 0 mp sin(0 {aic + aid} 16.75Meg 2.08047e-07)
itn16 0 mn sin(0 {aic - aid} 16.75Meg 2.08047e-07)
itp17 0 mp sin(0 {aic + aid} 17.75Meg 1.8354e-07)
itn17 0 mn sin(0 {aic - aid} 17.75Meg 1.8354e-07)
itp18 0 mp sin(0 {aic + aid} 18.75Meg 1.61646e-07)
itn18 0 mn sin(0 {aic - aid} 18.75Meg 1.61646e-07)
itp19 0 mp sin(0 {aic + aid} 19.75Meg 1.92602e-07)
itn19 0 mn sin(0 {aic - aid} 19.75Meg 1.92602e-07)
itp20 0 mp sin(0 {aic + aid} 20.75Meg 1.72382e-07)
itn20 0 mn sin(0 {aic - aid} 20.75Meg 1.72382e-07)
itp21 0 mp sin(0 {aic + aid} 22.25Meg 1.98987e-07)
itn21 0 mn sin(0 {aic - aid} 22.25Meg 1.98987e-07)
itp22 0 mp sin(0 {aic + aid} 23.75Meg 1.80126e-07)
itn22 0 mn sin(0 {aic - aid} 23.75Meg 1.80126e-07)
itp23 0 mp sin(0 {aic + aid} 25.25Meg 1.63506e-07)
itn23 0 mn sin(0 {aic - aid} 25.25Meg 1.63506e-07)
itp24 0 mp sin(0 {aic + aid} 26.75Meg 1.86133e-07)
itn24 0 mn sin(0 {aic - aid} 26.75Meg 1.86133e-07)
itp25 0 mp sin(0 {aic + aid} 28.25Meg 1.70959e-07)
itn25 0 mn sin(0 {aic - aid} 28.25Meg 1.70959e-07)
itp26 0 mp sin(0 {aic + aid} 30.25Meg 1.57277e-07)
itn26 0 mn sin(0 {aic - aid} 30.25Meg 1.57277e-07)
itp27 0 mp sin(0 {aic + aid} 31.75Meg 1.76635e-07)
itn27 0 mn sin(0 {aic - aid} 31.75Meg 1.76635e-07)
itp28 0 mp sin(0 {aic + aid} 33.25Meg 1.64171e-07)
itn28 0 mn sin(0 {aic - aid} 33.25Meg 1.64171e-07)
itp29 0 mp sin(0 {aic + aid} 34.75Meg 1.81561e-07)
itn29 0 mn sin(0 {aic - aid} 34.75Meg 1.81561e-07)
itp30 0 mp sin(0 {aic + aid} 37.25Meg 1.69524e-07)
itn30 0 mn sin(0 {aic - aid} 37.25Meg 1.69524e-07)
itp31 0 mp sin(0 {aic + aid} 39.25Meg 1.59052e-07)
itn31 0 mn sin(0 {aic - aid} 39.25Meg 1.59052e-07)
itp32 0 mp sin(0 {aic + aid} 41.75Meg 1.73613e-07)
itn32 0 mn sin(0 {aic - aid} 41.75Meg 1.73613e-07)
itp33 0 mp sin(0 {aic + aid} 44.75Meg 1.6383e-07)
itn33 0 mn sin(0 {aic - aid} 44.75Meg 1.6383e-07)
itp34 0 mp sin(0 {aic + aid} 47.75Meg 1.55276e-07)
itn34 0 mn sin(0 {aic - aid} 47.75Meg 1.55276e-07)
itp35 0 mp sin(0 {aic + aid} 50.75Meg 1.67437e-07)
itn35 0 mn sin(0 {aic - aid} 50.75Meg 1.67437e-07)
itp36 0 mp sin(0 {aic + aid} 52.75Meg 1.59725e-07)
itn36 0 mn sin(0 {aic - aid} 52.75Meg 1.59725e-07)
itp37 0 mp sin(0 {aic + aid} 55.75Meg 1.70556e-07)
itn37 0 mn sin(0 {aic - aid} 55.75Meg 1.70556e-07)
itp38 0 mp sin(0 {aic + aid} 59.75Meg 1.63122e-07)
itn38 0 mn sin(0 {aic - aid} 59.75Meg 1.63122e-07)
itp39 0 mp sin(0 {aic + aid} 63.25Meg 1.56634e-07)
itn39 0 mn sin(0 {aic - aid} 63.25Meg 1.56634e-07)
itp40 0 mp sin(0 {aic + aid} 67.25Meg 1.65727e-07)
itn40 0 mn sin(0 {aic - aid} 67.25Meg 1.65727e-07)
itp41 0 mp sin(0 {aic + aid} 70.75Meg 1.59797e-07)
itn41 0 mn sin(0 {aic - aid} 70.75Meg 1.59797e-07)
itp42 0 mp sin(0 {aic + aid} 74.75Meg 1.67808e-07)
itn42 0 mn sin(0 {aic - aid} 74.75Meg 1.67808e-07)
itp43 0 mp sin(0 {aic + aid} 79.25Meg 1.62261e-07)
itn43 0 mn sin(0 {aic - aid} 79.25Meg 1.62261e-07)
itp44 0 mp sin(0 {aic + aid} 84.25Meg 1.57297e-07)
itn44 0 mn sin(0 {aic - aid} 84.25Meg 1.57297e-07)
itp45 0 mp sin(0 {aic + aid} 89.75Meg 1.64042e-07)
itn45 0 mn sin(0 {aic - aid} 89.75Meg 1.64042e-07)
itp46 0 mp sin(0 {aic + aid} 95.75Meg 1.59486e-07)
itn46 0 mn sin(0 {aic - aid} 95.75Meg 1.59486e-07)
itp47 0 mp sin(0 {aic + aid} 102.25Meg 1.55466e-07)
itn47 0 mn sin(0 {aic - aid} 102.25Meg 1.55466e-07)
itp48 0 mp sin(0 {aic + aid} 108.75Meg 1.61121e-07)
itn48 0 mn sin(0 {aic - aid} 108.75Meg 1.61121e-07)
itp49 0 mp sin(0 {aic + aid} 115.75Meg 1.57451e-07)
itn49 0 mn sin(0 {aic - aid} 115.75Meg 1.57451e-07)
itp50 0 mp sin(0 {aic + aid} 122.75Meg 1.62346e-07)
itn50 0 mn sin(0 {aic - aid} 122.75Meg 1.62346e-07)
itp51 0 mp sin(0 {aic + aid} 130.25Meg 1.5899e-07)
itn51 0 mn sin(0 {aic - aid} 130.25Meg 1.5899e-07)
itp52 0 mp sin(0 {aic + aid} 137.75Meg 1.56e-07)
itn52 0 mn sin(0 {aic - aid} 137.75Meg 1.56e-07)
itp53 0 mp sin(0 {aic + aid} 146.75Meg 1.6015e-07)
itn53 0 mn sin(0 {aic - aid} 146.75Meg 1.6015e-07)
itp54 0 mp sin(0 {aic + aid} 156.25Meg 1.57393e-07)
itn54 0 mn sin(0 {aic - aid} 156.25Meg 1.57393e-07)
itp55 0 mp sin(0 {aic + aid} 166.75Meg 1.60948e-07)
itn55 0 mn sin(0 {aic - aid} 166.75Meg 1.60948e-07)
itp56 0 mp sin(0 {aic + aid} 177.25Meg 1.58441e-07)
itn56 0 mn sin(0 {aic - aid} 177.25Meg 1.58441e-07)
itp57 0 mp sin(0 {aic + aid} 188.25Meg 1.56211e-07)
itn57 0 mn sin(0 {aic - aid} 188.25Meg 1.56211e-07)
itp58 0 mp sin(0 {aic + aid} 200.75Meg 1.59214e-07)
itn58 0 mn sin(0 {aic - aid} 200.75Meg 1.59214e-07)
itp59 0 mp sin(0 {aic + aid} 213.25Meg 1.57176e-07)
itn59 0 mn sin(0 {aic - aid} 213.25Meg 1.57176e-07)
itp60 0 mp sin(0 {aic + aid} 226.75Meg 1.55362e-07)
itn60 0 mn sin(0 {aic - aid} 226.75Meg 1.55362e-07)
itp61 0 mp sin(0 {aic + aid} 241.25Meg 1.57902e-07)
itn61 0 mn sin(0 {aic - aid} 241.25Meg 1.57902e-07)
itp62 0 mp sin(0 {aic + aid} 255.25Meg 1.56246e-07)
itn62 0 mn sin(0 {aic - aid} 255.25Meg 1.56246e-07)
itp63 0 mp sin(0 {aic + aid} 270.75Meg 1.58458e-07)
itn63 0 mn sin(0 {aic - aid} 270.75Meg 1.58458e-07)
itp64 0 mp sin(0 {aic + aid} 287.75Meg 1.56926e-07)
itn64 0 mn sin(0 {aic - aid} 287.75Meg 1.56926e-07)
itp65 0 mp sin(0 {aic + aid} 305.75Meg 1.55563e-07)
itn65 0 mn sin(0 {aic - aid} 305.75Meg 1.55563e-07)
itp66 0 mp sin(0 {aic + aid} 324.75Meg 1.57433e-07)
itn66 0 mn sin(0 {aic - aid} 324.75Meg 1.57433e-07)
itp67 0 mp sin(0 {aic + aid} 345.25Meg 1.56183e-07)
itn67 0 mn sin(0 {aic - aid} 345.25Meg 1.56183e-07)
itp68 0 mp sin(0 {aic + aid} 366.75Meg 1.55072e-07)
itn68 0 mn sin(0 {aic - aid} 366.75Meg 1.55072e-07)
itp69 0 mp sin(0 {aic + aid} 389.75Meg 1.56653e-07)
itn69 0 mn sin(0 {aic - aid} 389.75Meg 1.56653e-07)
itp70 0 mp sin(0 {aic + aid} 414.25Meg 1.55633e-07)
itn70 0 mn sin(0 {aic - aid} 414.25Meg 1.55633e-07)
itp71 0 mp sin(0 {aic + aid} 439.75Meg 1.57002e-07)
itn71 0 mn sin(0 {aic - aid} 439.75Meg 1.57002e-07)
itp72 0 mp sin(0 {aic + aid} 466.75Meg 1.56068e-07)
itn72 0 mn sin(0 {aic - aid} 466.75Meg 1.56068e-07)
itp73 0 mp sin(0 {aic + aid} 495.75Meg 1.55235e-07)
itn73 0 mn sin(0 {aic - aid} 495.75Meg 1.55235e-07)
itp74 0 mp sin(0 {aic + aid} 526.25Meg 1.56396e-07)
itn74 0 mn sin(0 {aic - aid} 526.25Meg 1.56396e-07)
itp75 0 mp sin(0 {aic + aid} 559.25Meg 1.5563e-07)
itn75 0 mn sin(0 {aic - aid} 559.25Meg 1.5563e-07)
itp76 0 mp sin(0 {aic + aid} 594.25Meg 1.56633e-07)
itn76 0 mn sin(0 {aic - aid} 594.25Meg 1.56633e-07)
itp77 0 mp sin(0 {aic + aid} 630.75Meg 1.55933e-07)
itn77 0 mn sin(0 {aic - aid} 630.75Meg 1.55933e-07)
itp78 0 mp sin(0 {aic + aid} 670.75Meg 1.55308e-07)
itn78 0 mn sin(0 {aic - aid} 670.75Meg 1.55308e-07)

.control
set window_start = 4e-07
set window_stop = 4.4e-06
echo "4e-07 4.4e-06" > loop_tones.txt
echo "7.75e+06" >> loop_tones.txt
echo "8.25e+06" >> loop_tones.txt
echo "8.75e+06" >> loop_tones.txt
echo "9.25e+06" >> loop_tones.txt
echo "9.75e+06" >> loop_tones.txt
echo "1.025e+07" >> loop_tones.txt
echo "1.075e+07" >> loop_tones.txt
echo "1.125e+07" >> loop_tones.txt
echo "1.175e+07" >> loop_tones.txt
echo "1.225e+07" >> loop_tones.txt
echo "1.275e+07" >> loop_tones.txt
echo "1.325e+07" >> loop_tones.txt
echo "1.375e+07" >> loop_tones.txt
echo "1.475e+07" >> loop_tones.txt
echo "1.575e+07" >> loop_tones.txt
echo "1.675e+07" >> loop_tones.txt
echo "1.775e+07" >> loop_tones.txt
echo "1.875e+07" >> loop_tones.txt
echo "1.975e+07" >> loop_tones.txt
echo "2.075e+07" >> loop_tones.txt
echo "2.225e+07" >> loop_tones.txt
echo "2.375e+07" >> loop_tones.txt
echo "2.525e+07" >> loop_tones.txt
echo "2.675e+07" >> loop_tones.txt
echo "2.825e+07" >> loop_tones.txt
echo "3.025e+07" >> loop_tones.txt
echo "3.175e+07" >> loop_tones.txt
echo "3.325e+07" >> loop_tones.txt
echo "3.475e+07" >> loop_tones.txt
echo "3.725e+07" >> loop_tones.txt
echo "3.925e+07" >> loop_tones.txt
echo "4.175e+07" >> loop_tones.txt
echo "4.475e+07" >> loop_tones.txt
echo "4.775e+07" >> loop_tones.txt
echo "5.075e+07" >> loop_tones.txt
echo "5.275e+07" >> loop_tones.txt
echo "5.575e+07" >> loop_tones.txt
echo "5.975e+07" >> loop_tones.txt
echo "6.325e+07" >> loop_tones.txt
echo "6.725e+07" >> loop_tones.txt
echo "7.075e+07" >> loop_tones.txt
echo "7.475e+07" >> loop_tones.txt
echo "7.925e+07" >> loop_tones.txt
echo "8.425e+07" >> loop_tones.txt
echo "8.975e+07" >> loop_tones.txt
echo "9.575e+07" >> loop_tones.txt
echo "1.0225e+08" >> loop_tones.txt
echo "1.0875e+08" >> loop_tones.txt
echo "1.1575e+08" >> loop_tones.txt
echo "1.2275e+08" >> loop_tones.txt
echo "1.3025e+08" >> loop_tones.txt
echo "1.3775e+08" >> loop_tones.txt
echo "1.4675e+08" >> loop_tones.txt
echo "1.5625e+08" >> loop_tones.txt
echo "1.6675e+08" >> loop_tones.txt
echo "1.7725e+08" >> loop_tones.txt
echo "1.8825e+08" >> loop_tones.txt
echo "2.0075e+08" >> loop_tones.txt
echo "2.1325e+08" >> loop_tones.txt
echo "2.2675e+08" >> loop_tones.txt
echo "2.4125e+08" >> loop_tones.txt
echo "2.5525e+08" >> loop_tones.txt
echo "2.7075e+08" >> loop_tones.txt
echo "2.8775e+08" >> loop_tones.txt
echo "3.0575e+08" >> loop_tones.txt
echo "3.2475e+08" >> loop_tones.txt
echo "3.4525e+08" >> loop_tones.txt
echo "3.6675e+08" >> loop_tones.txt
echo "3.8975e+08" >> loop_tones.txt
echo "4.1425e+08" >> loop_tones.txt
echo "4.3975e+08" >> loop_tones.txt
echo "4.6675e+08" >> loop_tones.txt
echo "4.9575e+08" >> loop_tones.txt
echo "5.2625e+08" >> loop_tones.txt
echo "5.5925e+08" >> loop_tones.txt
echo "5.9425e+08" >> loop_tones.txt
echo "6.3075e+08" >> loop_tones.txt
echo "6.7075e+08" >> loop_tones.txt
.endc
