* rq_coil centre-tapped tank coil

.subckt rq_coil A B CT i0=0

* The coil sits outside the drawn oscillator and the kit has no inductor, so it is a pi model:
* 1 nH a half, Q 10 at 3.2 GHz and 27 C from a series R of top metal (tc1 3.5e-3/K), and the
* substrate capacitance of each end as a plain capacitor. The parameter i0 is the initial
* current of both halves, from A towards B, read under uic only.

* top-metal loss: 2 pi 3.2 GHz x 1 nH / 10
.model rq_coil_metal r tc1=3.5e-3 tnom=27

* half A to CT
LA A NA 1n ic={i0}
RA NA CT rq_coil_metal r=2.0106

* half CT to B
LB CT NB 1n ic={i0}
RB NB B rq_coil_metal r=2.0106

* substrate capacitance per end, to ground since the cell has no VSS port
CA A 0 50f
CB B 0 50f
.ends rq_coil
