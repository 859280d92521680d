{#- ========================================================================
    lf4_common.j2  Shared parts of the lf4 testbenches
    ======================================================================== -#}
{% from "cs1_common.j2" import centre %}

{% macro dut(ramp=None, ac=True) -%}
.param iba={{ nominal.iba }} ibb={{ nominal.ibb }} iref={{ bias.iref }} qph=-90 idc=0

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
{%- if ac %}

* inputs: DC sink of the mixer collectors, AC current with Q at qph degrees from I
IIP iip 0 dc {idc} ac 0.5 0
IIN iin 0 dc {idc} ac 0.5 180
IQP iqp 0 dc {idc} ac 0.5 {qph}
IQN iqn 0 dc {idc} ac 0.5 {qph+180}
{%- else %}

* inputs: DC sink of the mixer collectors
IIP iip 0 {idc}
IIN iin 0 {idc}
IQP iqp 0 {idc}
IQN iqn 0 {idc}
{%- endif %}

XDUT {{ nodes | join(" ") }} {{ cell }}

* Z nodes of every section at their predicted common mode; the operating
* point needs gmin stepping without it and has failed outright once
.nodeset{% for item in nodesets %} v({{ item.node }})={{ item.v }}{% endfor %}
{%- endmacro %}

{#- bisection of IBB on a log scale with IBA at the block's ratio, until fc = target; ends after its steps -#}
{% macro search(target) -%}
  let lo = {{ bias.ibb_search_lo }}
  let hi = {{ bias.ibb_search_hi }}
  let step = 0
  while step < {{ bias.search_steps }}
    let mid = sqrt(lo * hi)
    let mid_a = mid * {{ ratio }}
    alterparam ibb = $&mid
    alterparam iba = $&mid_a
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
  let iba_found = ibb_found * {{ ratio }}
  set ibb_text = "$&ibb_found"
  set iba_text = "$&iba_found"
  alterparam ibb = $ibb_text
  alterparam iba = $iba_text
{%- endmacro %}

{#- bisection of a common scale of IBA and IBB on a log scale, from the
    nominal currents, until fc = target; the first step is the nominal point.
    The search's vectors are made in the const plot, because a vector made
    in an analysis plot is lost at the next analysis. -#}
{% macro scale_search(target) -%}
  setplot const
  let lo = {{ scale.lo }}
  let hi = {{ scale.hi }}
  let step = 0
  while step < {{ scale.steps }}
    let mid = sqrt(lo * hi)
    let mid_a = mid * {{ nominal.iba }}
    let mid_b = mid * {{ nominal.ibb }}
    alterparam iba = $&mid_a
    alterparam ibb = $&mid_b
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
  let scale_found = sqrt(lo * hi)
  let iba_found = scale_found * {{ nominal.iba }}
  let ibb_found = scale_found * {{ nominal.ibb }}
  set ibb_text = "$&ibb_found"
  set iba_text = "$&iba_found"
  alterparam ibb = $ibb_text
  alterparam iba = $iba_text
{%- endmacro %}
