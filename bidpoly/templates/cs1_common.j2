{#- ========================================================================
    cs1_common.j2  Shared parts of the cs1 testbenches
    ======================================================================== -#}

{% macro dut(ramp=None) -%}
.param iba={{ bias.iba_nom }} ibb={{ bias.ibb_nom }} iref={{ bias.iref }} qph=-90 idc=0

* supply and bias, the bias pins fed apart so that VDD carries only the block's own current
{%- if ramp %}
VDD   vdd   0 PWL(0 0 {{ ramp }} {vdd})
VBIAS vbias 0 PWL(0 0 {{ ramp }} {vdd})
{%- else %}
VDD   vdd   0 {vdd}
VBIAS vbias 0 {vdd}
{%- endif %}
IBA   vbias iba  {iba}
IBB   vbias ibb  {ibb}
IREF  vbias iref {iref}

* output loads, ammeters at {{ bias.vout }} V
VOIP oip 0 {{ bias.vout }}
VOIN oin 0 {{ bias.vout }}
VOQP oqp 0 {{ bias.vout }}
VOQN oqn 0 {{ bias.vout }}

* inputs: DC sink of the mixer collectors, AC current with Q at qph degrees from I
IIP iip 0 dc {idc} ac 0.5 0
IIN iin 0 dc {idc} ac 0.5 180
IQP iqp 0 dc {idc} ac 0.5 {qph}
IQN iqn 0 dc {idc} ac 0.5 {qph+180}

XDUT iip iin iqp iqn oip oin oqp oqn iba ibb iref vdd 0 cs1
{%- endmacro %}

{#- positive-frequency response and its -3 dB centre, into fcs; the same rule as bidpoly.measure -#}
{% macro centre() -%}
  let hp = db(mag(i(voip) - i(voin) + j(i(voqp) - i(voqn))))
  let n = length(hp)
  let k = 0
  let idx = 1
  while idx < n
    if hp[idx] > hp[k]
      let k = idx
    end
    let idx = idx + 1
  end
  let level = hp[k] - 3
  let edges = 0
  let flo = frequency[0]
  let idx = k
  while idx > 0
    if hp[idx - 1] <= level
      let flo = frequency[idx - 1] + (level - hp[idx - 1]) * (frequency[idx] - frequency[idx - 1]) / (hp[idx] - hp[idx - 1])
      let edges = edges + 1
      break
    end
    let idx = idx - 1
  end
  let fhi = frequency[n - 1]
  let idx = k
  while idx < n - 1
    if hp[idx + 1] <= level
      let fhi = frequency[idx] + (hp[idx] - level) * (frequency[idx + 1] - frequency[idx]) / (hp[idx] - hp[idx + 1])
      let edges = edges + 1
      break
    end
    let idx = idx + 1
  end
  let fcs = real((flo + fhi) / 2)
{%- endmacro %}

{#- bisection of IBB on a log scale until fc = target; ends after its steps -#}
{% macro search(target) -%}
  let lo = {{ bias.ibb_search_lo }}
  let hi = {{ bias.ibb_search_hi }}
  let step = 0
  while step < {{ bias.search_steps }}
    let mid = sqrt(lo * hi)
    alterparam ibb = $&mid
    alterparam qph = -90
    reset
    ac lin {{ sweep.points }} {{ sweep.start }} {{ sweep.stop }}
  {{ centre() }}
    if fcs > {{ target }}
      let hi = mid
    else
      let lo = mid
    end
    let step = step + 1
  end
  let ibb_found = sqrt(lo * hi)
  set ibb_text = "$&ibb_found"
  alterparam ibb = $ibb_text
{%- endmacro %}

{#- runs A and B over the sweep and at the found centre, written for bidpoly.measure -#}
{% macro write_runs(stem) -%}
  alterparam qph = -90
  reset
  ac lin {{ sweep.points }} {{ sweep.start }} {{ sweep.stop }}
  let yi = i(voip) - i(voin)
  let yq = i(voqp) - i(voqn)
  wrdata {{ stem }}_a.dat yi yq
  {{ centre() }}
  set fsingle = "$&fcs"
  set both_edges = "$&edges"
  if $both_edges = 2
    ac lin 1 $fsingle $fsingle
    let yi = i(voip) - i(voin)
    let yq = i(voqp) - i(voqn)
    wrdata {{ stem }}_fa.dat yi yq
  end
  alterparam qph = 90
  reset
  ac lin {{ sweep.points }} {{ sweep.start }} {{ sweep.stop }}
  let yi = i(voip) - i(voin)
  let yq = i(voqp) - i(voqn)
  wrdata {{ stem }}_b.dat yi yq
  if $both_edges = 2
    ac lin 1 $fsingle $fsingle
    let yi = i(voip) - i(voin)
    let yq = i(voqp) - i(voqn)
    wrdata {{ stem }}_fb.dat yi yq
  end
{%- endmacro %}

{% macro setup() -%}
  set num_threads = 1
  set wr_singlescale
  set wr_vecnames
  option numdgt = 10
{%- endmacro %}
