* input stage transimpedance
.include inbias_fixture.inc
VLOOP replica sense 0

.control
foreach light 0 10n
  alter IPH dc = $light
  ac dec 40 10 100meg
  let zd = mag(v(d))
  let zdl = mag(v(dl))
  meas ac r_1k find zd at=1k
  meas ac zdl_1k find zdl at=1k
  meas ac r_5k find zd at=5k
  let zd3 = r_1k / sqrt(2)
  meas ac bw_d when zd=zd3 fall=1
  let zdl3 = zdl_1k / sqrt(2)
  meas ac bw_dl when zdl=zdl3 fall=1
  print @IPH[dc] r_1k r_5k zdl_1k bw_d bw_dl
  destroy all
end
.endc
.end
