* Top-plate load and attenuation of both array sides

* Feed the supplies and reference
vavdd avdd_src 0 {vdd}
ravdd avdd_src avdd 1
vdvdd dvdd_src 0 {vdd}
rdvdd dvdd_src dvdd 1
vvref vref_src 0 {vref}
rvref vref_src vref 10

* Set the operating point
* level is the DC voltage of top (top_p), and other (top_n) mirrors it about vcm.
* firing=1 holds comparator A in its firing state, as it is while a capacitor
* switches. follow=1 moves every switched bottom plate with its own top plate.
.param level={vcm} firing=0 follow=0

* Drive the top plate and its differential partner
* The partner sits 10 mV low so that the firing comparator latches, because a
* balanced latch would settle at its metastable point.
vtop top 0 dc {level} ac 1
vother other 0 dc {2*vcm-level-10m} ac 1 180

* Hold the array bottom plates
vguard_h guard_h 0 dc {vref} ac {follow}
vguard_l guard_l 0 dc 0 ac {follow}
xdac top guard_h guard_h guard_h guard_h guard_h guard_h guard_h guard_h guard_h
+ guard_l guard_l guard_l guard_l guard_l guard_l guard_l guard_l guard_l vref 0 cdac
vguard_hn guard_hn 0 dc {vref} ac {follow} 180
vguard_ln guard_ln 0 dc 0 ac {follow} 180
xdac_n other guard_hn guard_hn guard_hn guard_hn guard_hn guard_hn guard_hn guard_hn guard_hn
+ guard_ln guard_ln guard_ln guard_ln guard_ln guard_ln guard_ln guard_ln guard_ln vref 0 cdac

* Derive the controls in the clock driver
vsample_i sample_src 0 0
rsample_i sample_src sample_i 50
vclk_a_i clk_a_src 0 {firing*vdd}
rclk_a_i clk_a_src clk_a_i 50
vlow low_src 0 0
rlow low_src low 50
xclock sample_i low clk_a_i low low low low low sample sample_n short short_n clk_a clk_b pump_a pump_b
+ coarse_a coarse_b dvdd 0 clock_driver

* Load with the switch off, the short open and the comparators
vvin vin_src 0 {vcm}
rvin vin_src vin 50
xsw vin top sample sample_n avdd 0 bootstrap_switch
xsw_n vin other sample sample_n avdd 0 bootstrap_switch
xshort top other short short_n avdd 0 cal_short
vrst rst_src 0 {vdd}
rrst rst_src rst_n 50
.include circuits/cmp_core.spice

* Routing from the array to the core on each side, as in scola_analog (estimate)
cwire_top top 0 15f
cwire_other other 0 15f
xcmp top other clk_a clk_b pump_a pump_b coarse_a coarse_b rst_n cmp_a cmp_b vref avdd 0 cmp_core

.control
set num_threads=1
set worst = 0
set first = 1
set nominal = -1
foreach state 0 1
  foreach level 0.3 0.9 1.5

    * Measure with the bottom plates held, then following their tops
    * other is driven in antiphase, so its current reads with the opposite sign.
    alterparam level = $level
    alterparam firing = $state
    alterparam follow = 0
    reset
    ac lin 1 1e6 1e6
    let held_p = -imag(vtop#branch) / (2 * pi * 1e6)
    let held_n = imag(vother#branch) / (2 * pi * 1e6)
    set held_p = "$&held_p"
    set held_n = "$&held_n"
    alterparam follow = 1
    reset
    ac lin 1 1e6 1e6
    let following_p = -imag(vtop#branch) / (2 * pi * 1e6)
    let following_n = imag(vother#branch) / (2 * pi * 1e6)

    * Split each array from its parasitic
    * The two dummy units return to vref and vss, so they stay in the second run.
    let unit_p = ($held_p - following_p) / 1022
    let unit_n = ($held_n - following_n) / 1022
    let parasitic_p_ff = 1e15 * (following_p - 2 * unit_p)
    let parasitic_n_ff = 1e15 * (following_n - 2 * unit_n)
    echo state $state level $level parasitic_p_ff $&parasitic_p_ff parasitic_n_ff $&parasitic_n_ff >> top_load.log

    * Stop on a load that is not finite and positive, which the limit alone would pass
    if not ((parasitic_p_ff > 0) & (parasitic_p_ff < 1e6) & (parasitic_n_ff > 0) & (parasitic_n_ff < 1e6))
      echo top_load: state $state level $level gave no finite positive parasitic ($&parasitic_p_ff, $&parasitic_n_ff fF)
      quit 1
    end
    if $first = 1
      set worst = "$&parasitic_p_ff"
      set first = 0
    end
    if parasitic_p_ff > $worst
      set worst = "$&parasitic_p_ff"
    end
    if parasitic_n_ff > $worst
      set worst = "$&parasitic_n_ff"
    end
    if $state = 1
      if $level = 0.9
        let attenuation = 1024 * unit_p / $held_p
        let array_pf = 1e12 * 1024 * unit_p
        set nominal = "$&parasitic_p_ff"
        set nominal_n = "$&parasitic_n_ff"
        set attenuation = "$&attenuation"
        set array_pf = "$&array_pf"
      end
    end
  end
end

* Report the load at vcm with one comparator firing
if $nominal < 0
  echo top_load: the nominal point was not measured
  quit 1
end
echo array_pf = $array_pf
echo top_parasitic_ff = $nominal
echo top_parasitic_n_ff = $nominal_n
echo top_parasitic_max_ff = $worst
echo attenuation = $attenuation
.endc
.end
