Ideal first-order complex section with G elements
* ============================================================================
* g_section.sp  Hand check of one complex section
* ============================================================================
* Every differential transconductance G is split into two elements of G/2,
* one per side, each reading the differential voltage and feeding its own
* grounded capacitor, so the differential node integrates at G / C.

* ----------------------------------------------------------------------------
* Section values
* ----------------------------------------------------------------------------
.param pi   = 3.141592653589793
.param c    = 1p
.param fcen = 50meg
.param bw   = 22meg
.param kbg  = {2*pi*fcen*c}
.param kag  = {pi*bw*c}
.param gout = 100u
.param dq   = 0
.param phq  = -90

* Common mode has no DC path through the G elements, so every node gets a
* 1e15 ohm shunt to keep the operating point solvable.
.option rshunt = 1e15

* ----------------------------------------------------------------------------
* Current inputs
* ----------------------------------------------------------------------------
Iip   0    ip   dc 0 ac 0.5u 0
Iin   in   0    dc 0 ac 0.5u 0
Iqp   0    qp   dc 0 ac 0.5u {phq}
Iqn   qn   0    dc 0 ac 0.5u {phq}

* ----------------------------------------------------------------------------
* Integrating capacitors
* ----------------------------------------------------------------------------
Cip   ip   0    {c}
Cin   in   0    {c}
Cqp   qp   0    {c}
Cqn   qn   0    {c}

* ----------------------------------------------------------------------------
* Loss Ka G
* ----------------------------------------------------------------------------
Gaip  ip   0    ip  in   {kag/2}
Gain  0    in   ip  in   {kag/2}
Gaqp  qp   0    qp  qn   {kag/2}
Gaqn  0    qn   qp  qn   {kag/2}

* ----------------------------------------------------------------------------
* Cross-coupling Kb G
* ----------------------------------------------------------------------------
* -Kb G X_Q into the I integrator
Gbip  ip   0    qp  qn   {kbg/2}
Gbin  0    in   qp  qn   {kbg/2}

* +Kb G X_I into the Q integrator, (1 + dq) for the mismatch case
Gbqp  0    qp   ip  in   {kbg*(1+dq)/2}
Gbqn  qn   0    ip  in   {kbg*(1+dq)/2}

* ----------------------------------------------------------------------------
* Output stage
* ----------------------------------------------------------------------------
Goip  0    oip  ip  in   {gout/2}
Goin  oin  0    ip  in   {gout/2}
Goqp  0    oqp  qp  qn   {gout/2}
Goqn  oqn  0    qp  qn   {gout/2}
Voip  oip  0    0
Voin  oin  0    0
Voqp  oqp  0    0
Voqn  oqn  0    0

* ----------------------------------------------------------------------------
* Runs
* ----------------------------------------------------------------------------
* Stem ac is the matched section, stem mm has the Q path's Kb 10 % high.
* Each stem gets the sweep pair and a single-frequency pair at the fc found
* in run A. The fc handed to the single runs has 6 significant digits.
.control
set num_threads = 1
option numdgt = 10
set wr_singlescale
set wr_vecnames

set mismatch = 0
foreach stem ac mm
  alterparam dq = $mismatch

  * run A and its fc
  alterparam phq = -90
  reset
  ac lin 121 20meg 80meg
  let yi = voip#branch - voin#branch
  let yq = voqp#branch - voqn#branch
  wrdata {$stem}_a.dat yi yq
  let hpdb = db(yi + j(yq))
  meas ac peak max hpdb
  let hprel = hpdb - peak
  let fsingle = 0
  meas ac flo when hprel=-3 rise=1
  meas ac fhi when hprel=-3 fall=last
  let fsingle = (flo + fhi) / 2
  set fsingle = "$&fsingle"

  * run B
  alterparam phq = 90
  reset
  ac lin 121 20meg 80meg
  let yi = voip#branch - voin#branch
  let yq = voqp#branch - voqn#branch
  wrdata {$stem}_b.dat yi yq

  * single runs at fc
  * fsingle stays 0 when an edge is missing. The single runs are then left
  * out, so that measure falls back to the sweep instead of a run at 0 Hz.
  if $fsingle > 0
    echo "{$stem} single-frequency runs at $fsingle Hz"
    ac lin 1 $fsingle $fsingle
    let yi = voip#branch - voin#branch
    let yq = voqp#branch - voqn#branch
    wrdata {$stem}_fb.dat yi yq

    alterparam phq = -90
    reset
    ac lin 1 $fsingle $fsingle
    let yi = voip#branch - voin#branch
    let yq = voqp#branch - voqn#branch
    wrdata {$stem}_fa.dat yi yq
  end

  set mismatch = 0.1
end
.endc

.end
