* Rd servo loop gain
.include inbias_fixture.inc

* break the loop between REPLICA and SENSE, open down to 1e-4 Hz
LBREAK replica sense 1e13
CBREAK sense drive 1
VDRIVE drive 0 0 AC 1

.control
alter IPH ac = 0
ac dec 40 1e-4 100meg
let loop = -v(replica) / v(sense)
let loopmag = mag(loop)
let loopdb = db(loop)
let loopphase = 180 / pi * cph(loop)
meas ac gain_dc find loopdb at=0.1
meas ac ugf when loopmag=1 fall=1
meas ac phase_ugf find loopphase at=ugf
let pm = 180 + phase_ugf
print gain_dc ugf phase_ugf pm
.endc
.end
