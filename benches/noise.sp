* preamp input noise, source resistor noiseless, at trim codes 0, 16 and 31, both gains
.include $ROOT/ip/preamp_bias.spice
.include $ROOT/ip/preamp_ota.spice
.include $ROOT/ip/preamp_trimdac.spice
.include $ROOT/ip/preamp_divider.spice
.include $ROOT/ip/preamp.spice
.include $ROOT/benches/wiring.spice

* mode: 0 for gain 10, 1 for gain 20
.param gain20_on = 0

vdd vdd 0 {vdd}
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 0
vtrim4 trim4 0 0
vgain20 gain20 0 {gain20_on*vdd}
vsource source 0 dc 0.45 ac 1
rsource source inp 1k noisy=0
vref ref_source 0 {0.40 + gain20_on*0.026316}
rref ref_source ref {1 + strap_ohm + gain20_on*(strap_ohm_g20 - strap_ohm)} noisy=0
xdut vdd 0 inp ref out trim0 trim1 trim2 trim3 trim4 gain20 preamp
xwiring 0 inp xdut.inn out xdut.itail xdut.iout xdut.idac xdut.load_diode xdut.load_out ref gain20 preamp_wiring
cload out 0 5p

.control
set num_threads=1
set filetype=ascii
op
let supply_op = v(vdd)
set supply = $&supply_op

* each noise run leaves its spectrum and then its integral as plots
set spectrum = 1
foreach gain 10 20
  if $gain eq 20
    alterparam gain20_on = 1
    reset
    set suffix = "_g20"
  else
    set suffix = ""
  end
  set en_1k_worst = 0
  set en_100k_worst = 0

  foreach code 0 16 31
    if $code eq 0
      set low_bits = 0
      set msb = 0
    end
    if $code eq 16
      set low_bits = 0
      set msb = $supply
    end
    if $code eq 31
      set low_bits = $supply
      set msb = $supply
    end
    alter vtrim0 dc = $low_bits
    alter vtrim1 dc = $low_bits
    alter vtrim2 dc = $low_bits
    alter vtrim3 dc = $low_bits
    alter vtrim4 dc = $msb

    noise v(out) vsource dec 10 1k 100k 1
    setplot noise$spectrum
    write noise_code{$code}{$suffix}.raw
    let density_1k = inoise_spectrum[0]*1e9
    let density_100k = inoise_spectrum[20]*1e9
    echo "en_1k_code{$code}{$suffix} = $&density_1k"
    echo "en_100k_code{$code}{$suffix} = $&density_100k"
    let worst = max($en_1k_worst, density_1k)
    set en_1k_worst = $&worst
    let worst = max($en_100k_worst, density_100k)
    set en_100k_worst = $&worst
    let next = $spectrum + 2
    set spectrum = $&next
  end

  * worst of the three codes
  echo "en_1k_nv$suffix = $en_1k_worst"
  echo "en_100k_nv$suffix = $en_100k_worst"
end
.endc
.end
