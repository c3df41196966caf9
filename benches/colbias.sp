moolark colbias: copy spread, means and supply current of the column bias, into loads like the pins it feeds
.param ithr=0.3u

* the channel's reference input (moolark_bias: four 4u/4u diodes and the enable switch, off), and
* nMOS diodes near the top of the discriminator's 0.4 to 0.7 V for its IBIAS and ITHR
.subckt colbias_load IREF IBIAS ITHR VSS
viref IREF liref 0
xmref0 liref liref VSS VSS sg13_lv_nmos w=4u l=4u ng=1 m=1
xmref1 liref liref VSS VSS sg13_lv_nmos w=4u l=4u ng=1 m=1
xmref2 liref liref VSS VSS sg13_lv_nmos w=4u l=4u ng=1 m=1
xmref3 liref liref VSS VSS sg13_lv_nmos w=4u l=4u ng=1 m=1
xmenn liref VSS VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
vibias IBIAS libias 0
xmbias libias libias VSS VSS sg13_lv_nmos w=0.5u l=16u ng=1 m=1
vithr ITHR lithr 0
xmthr lithr lithr VSS VSS sg13_lv_nmos w=0.5u l=16u ng=1 m=1
.ends

vdd vdd 0 {vdd}

* input currents from their own bench supply, so that VDD carries only the bias cell
vin_supply in_supply 0 {vdd}
iref in_supply iref 2u
ithr in_supply ithr {ithr}

xcolbias vdd 0 iref ithr iref0 iref1 iref2 iref3 iref4 iref5 iref6 iref7 iref8 iref9 iref10 iref11 iref12
+ iref13 iref14 iref15 iref16 iref17 iref18 iref19 iref20 iref21 iref22 iref23 iref24 iref25 iref26 iref27
+ iref28 iref29 iref30 iref31 iref32 iref33 iref34 iref35 iref36 iref37 iref38 iref39 iref40 iref41 iref42
+ iref43 iref44 iref45 iref46 iref47 iref48 iref49 iref50 iref51 iref52 iref53 iref54 iref55 iref56 iref57
+ iref58 iref59 iref60 iref61 iref62 iref63 ithr0 ithr1 ithr2 ithr3 ithr4 ithr5 ithr6 ithr7 ithr8 ithr9 ithr10
+ ithr11 ithr12 ithr13 ithr14 ithr15 ithr16 ithr17 ithr18 ithr19 ithr20 ithr21 ithr22 ithr23 ithr24 ithr25
+ ithr26 ithr27 ithr28 ithr29 ithr30 ithr31 ithr32 ithr33 ithr34 ithr35 ithr36 ithr37 ithr38 ithr39 ithr40
+ ithr41 ithr42 ithr43 ithr44 ithr45 ithr46 ithr47 ithr48 ithr49 ithr50 ithr51 ithr52 ithr53 ithr54 ithr55
+ ithr56 ithr57 ithr58 ithr59 ithr60 ithr61 ithr62 ithr63 ibias0 ibias1 ibias2 ibias3 ibias4 ibias5 ibias6
+ ibias7 ibias8 ibias9 ibias10 ibias11 ibias12 ibias13 ibias14 ibias15 ibias16 ibias17 ibias18 ibias19 ibias20
+ ibias21 ibias22 ibias23 ibias24 ibias25 ibias26 ibias27 ibias28 ibias29 ibias30 ibias31 ibias32 ibias33
+ ibias34 ibias35 ibias36 ibias37 ibias38 ibias39 ibias40 ibias41 ibias42 ibias43 ibias44 ibias45 ibias46
+ ibias47 ibias48 ibias49 ibias50 ibias51 ibias52 ibias53 ibias54 ibias55 ibias56 ibias57 ibias58 ibias59
+ ibias60 ibias61 ibias62 ibias63 moolark_colbias

xl0 iref0 ibias0 ithr0 0 colbias_load
xl1 iref1 ibias1 ithr1 0 colbias_load
xl2 iref2 ibias2 ithr2 0 colbias_load
xl3 iref3 ibias3 ithr3 0 colbias_load
xl4 iref4 ibias4 ithr4 0 colbias_load
xl5 iref5 ibias5 ithr5 0 colbias_load
xl6 iref6 ibias6 ithr6 0 colbias_load
xl7 iref7 ibias7 ithr7 0 colbias_load
xl8 iref8 ibias8 ithr8 0 colbias_load
xl9 iref9 ibias9 ithr9 0 colbias_load
xl10 iref10 ibias10 ithr10 0 colbias_load
xl11 iref11 ibias11 ithr11 0 colbias_load
xl12 iref12 ibias12 ithr12 0 colbias_load
xl13 iref13 ibias13 ithr13 0 colbias_load
xl14 iref14 ibias14 ithr14 0 colbias_load
xl15 iref15 ibias15 ithr15 0 colbias_load
xl16 iref16 ibias16 ithr16 0 colbias_load
xl17 iref17 ibias17 ithr17 0 colbias_load
xl18 iref18 ibias18 ithr18 0 colbias_load
xl19 iref19 ibias19 ithr19 0 colbias_load
xl20 iref20 ibias20 ithr20 0 colbias_load
xl21 iref21 ibias21 ithr21 0 colbias_load
xl22 iref22 ibias22 ithr22 0 colbias_load
xl23 iref23 ibias23 ithr23 0 colbias_load
xl24 iref24 ibias24 ithr24 0 colbias_load
xl25 iref25 ibias25 ithr25 0 colbias_load
xl26 iref26 ibias26 ithr26 0 colbias_load
xl27 iref27 ibias27 ithr27 0 colbias_load
xl28 iref28 ibias28 ithr28 0 colbias_load
xl29 iref29 ibias29 ithr29 0 colbias_load
xl30 iref30 ibias30 ithr30 0 colbias_load
xl31 iref31 ibias31 ithr31 0 colbias_load
xl32 iref32 ibias32 ithr32 0 colbias_load
xl33 iref33 ibias33 ithr33 0 colbias_load
xl34 iref34 ibias34 ithr34 0 colbias_load
xl35 iref35 ibias35 ithr35 0 colbias_load
xl36 iref36 ibias36 ithr36 0 colbias_load
xl37 iref37 ibias37 ithr37 0 colbias_load
xl38 iref38 ibias38 ithr38 0 colbias_load
xl39 iref39 ibias39 ithr39 0 colbias_load
xl40 iref40 ibias40 ithr40 0 colbias_load
xl41 iref41 ibias41 ithr41 0 colbias_load
xl42 iref42 ibias42 ithr42 0 colbias_load
xl43 iref43 ibias43 ithr43 0 colbias_load
xl44 iref44 ibias44 ithr44 0 colbias_load
xl45 iref45 ibias45 ithr45 0 colbias_load
xl46 iref46 ibias46 ithr46 0 colbias_load
xl47 iref47 ibias47 ithr47 0 colbias_load
xl48 iref48 ibias48 ithr48 0 colbias_load
xl49 iref49 ibias49 ithr49 0 colbias_load
xl50 iref50 ibias50 ithr50 0 colbias_load
xl51 iref51 ibias51 ithr51 0 colbias_load
xl52 iref52 ibias52 ithr52 0 colbias_load
xl53 iref53 ibias53 ithr53 0 colbias_load
xl54 iref54 ibias54 ithr54 0 colbias_load
xl55 iref55 ibias55 ithr55 0 colbias_load
xl56 iref56 ibias56 ithr56 0 colbias_load
xl57 iref57 ibias57 ithr57 0 colbias_load
xl58 iref58 ibias58 ithr58 0 colbias_load
xl59 iref59 ibias59 ithr59 0 colbias_load
xl60 iref60 ibias60 ithr60 0 colbias_load
xl61 iref61 ibias61 ithr61 0 colbias_load
xl62 iref62 ibias62 ithr62 0 colbias_load
xl63 iref63 ibias63 ithr63 0 colbias_load

.control
* the supply at the pins and 20 mV below, as the middle of the column sees it; ITHR over the judged range

op
let supply_low = v(vdd) - 0.02
set supply_nominal = "$&v(vdd)"
set supply_low = "$&supply_low"
set iref_spread = 0
set ibias_spread = 0
set ithr_spread = 0
set ratio_min = 10
set ratio_max = 0
set pass = 0

foreach supply $supply_nominal $supply_low
  alter vdd dc = $supply
  foreach setting 0.1u 0.3u 1u
    alter ithr dc = $setting
    op
    let ithr_in = $setting

    * sums over the 64 copies of each bank
    let iref_sum = 0
    let iref_squares = 0
    let ibias_sum = 0
    let ibias_squares = 0
    let ithr_sum = 0
    let ithr_squares = 0
    foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63
      let copy = i(v.xl{$k}.viref)
      let iref_sum = iref_sum + copy
      let iref_squares = iref_squares + copy * copy
      let copy = i(v.xl{$k}.vibias)
      let ibias_sum = ibias_sum + copy
      let ibias_squares = ibias_squares + copy * copy
      let copy = i(v.xl{$k}.vithr)
      let ithr_sum = ithr_sum + copy
      let ithr_squares = ithr_squares + copy * copy
    end

    * sigma over mean in percent, the sigma over the 64 copies of this one sample
    let iref_mean = iref_sum / 64
    let ibias_mean = ibias_sum / 64
    let ithr_mean = ithr_sum / 64
    let spread = 100 * sqrt((iref_squares - 64 * iref_mean * iref_mean) / 63) / iref_mean
    let worst = $iref_spread
    if spread > worst
      set iref_spread = "$&spread"
    end
    let spread = 100 * sqrt((ibias_squares - 64 * ibias_mean * ibias_mean) / 63) / ibias_mean
    let worst = $ibias_spread
    if spread > worst
      set ibias_spread = "$&spread"
    end
    let spread = 100 * sqrt((ithr_squares - 64 * ithr_mean * ithr_mean) / 63) / ithr_mean
    let worst = $ithr_spread
    if spread > worst
      set ithr_spread = "$&spread"
    end

    * the ITHR copies against the pin current
    let ratio = ithr_mean / ithr_in
    let bound = $ratio_min
    if ratio < bound
      set ratio_min = "$&ratio"
    end
    let bound = $ratio_max
    if ratio > bound
      set ratio_max = "$&ratio"
    end

    * means and supply current at the nominal supply and the middle setting
    let pass = $pass + 1
    if pass = 2
      let iref_mean_ua = 1e6 * iref_mean
      let ibias_mean_ua = 1e6 * ibias_mean
      let supply_ua = -1e6 * i(vdd)
      let overhead_ua = supply_ua - 64e6 * (iref_mean + ibias_mean + ithr_mean)
      echo "iref_mean_ua = $&iref_mean_ua"
      echo "ibias_mean_ua = $&ibias_mean_ua"
      echo "supply_ua = $&supply_ua"
      echo "overhead_ua = $&overhead_ua"
    end
    set pass = "$&pass"
  end
end

echo "iref_spread_pct = $iref_spread"
echo "ibias_spread_pct = $ibias_spread"
echo "ithr_spread_pct = $ithr_spread"
echo "ithr_ratio_min = $ratio_min"
echo "ithr_ratio_max = $ratio_max"
.endc
.end
