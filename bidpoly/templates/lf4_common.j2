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

{#- secant steps on the log of a common scale of IBA and IBB, from a start
    scale, until fc = target; each step reads fc from a coarse sweep around
    the band, and the search ends after its steps or once fc is within its
    tolerance. The search's vectors are made in the const plot, because a
    vector made in an analysis plot is lost at the next analysis. -#}
{% macro secant(target, base_iba, base_ibb, start, low, high) -%}
  setplot const
  let x_new = {{ start }}
  let x_old = {{ start }}
  let f_new = 0
  let f_old = 0
  let slope = 1
  let step = 0
  while step < {{ steps.steps }}
    let cur_a = x_new * {{ base_iba }}
    let cur_b = x_new * {{ base_ibb }}
    alterparam iba = $&cur_a
    alterparam ibb = $&cur_b
    alterparam qph = -90
    reset
    ac lin {{ steps.points }} {{ [1e6, target|float - steps.half_span]|max }} {{ target|float + steps.half_span }}
  {{ centre() }}
    let f_new = fcs
    if abs(f_new / {{ target }} - 1) < {{ steps.tolerance }}
      break
    end
    let slope = 1
    if step > 0
      let run = ln(x_new) - ln(x_old)
      if abs(run) > 1e-6
        let slope = (ln(f_new) - ln(f_old)) / run
      end
    end
    * fc follows the currents about linearly; a wild slope falls back to that
    if slope < 0.3
      let slope = 1
    end
    if slope > 3
      let slope = 1
    end
    let x_old = x_new
    let f_old = f_new
    let x_new = x_new * exp((ln({{ target }}) - ln(f_new)) / slope)
    if x_new < {{ low }}
      let x_new = {{ low }}
    end
    if x_new > {{ high }}
      let x_new = {{ high }}
    end
    let step = step + 1
  end
{%- endmacro %}

{#- IBB from the block's nominal current with IBA at the block's ratio, until fc = target -#}
{% macro search(target) -%}
  {{ secant(target, ratio, 1, nominal.ibb, bias.ibb_search_lo, bias.ibb_search_hi) }}
  let ibb_found = x_new
  let iba_found = ibb_found * {{ ratio }}
  set ibb_text = "$&ibb_found"
  set iba_text = "$&iba_found"
  alterparam ibb = $ibb_text
  alterparam iba = $iba_text
{%- endmacro %}

{#- a common scale of IBA and IBB from the nominal currents until fc = target;
    the first step is the nominal point -#}
{% macro scale_search(target) -%}
  {{ secant(target, nominal.iba, nominal.ibb, 1, scale.lo, scale.hi) }}
  let scale_found = x_new
  let iba_found = scale_found * {{ nominal.iba }}
  let ibb_found = scale_found * {{ nominal.ibb }}
  set ibb_text = "$&ibb_found"
  set iba_text = "$&iba_found"
  alterparam ibb = $ibb_text
  alterparam iba = $iba_text
{%- endmacro %}
