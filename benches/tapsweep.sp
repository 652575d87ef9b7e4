core alone at dc, natural tap offset against body, supply and temperature
.include cells/vco_core.spice
.include cells/ind_ct.spice

vsup vdd 0 {vdd}
venb en_b 0 0
vtune vtune_src 0 0.9
rtune vtune_src vtune 1k
vb0 bank0 0 {vdd}
vb1 bank1 0 0
vb0b bank0_b 0 0
vb1b bank1_b 0 {vdd}
vbody body 0 0

xcore vdd 0 en_b vtune bank0 bank1 bank0_b bank1_b xp xn tap vcore body vco_core
xind xp tap xn ind_ct

.control
set num_threads=1
foreach celsius -40 27 85
  option temp = $celsius
  foreach supply 1.62 1.8 1.98
    alter vsup dc = $supply
    alter vb0 dc = $supply
    alter vb1b dc = $supply
    foreach bias 0 0.2 0.4
      alter vbody dc = $bias
      op
      let offset = (v(tap) - v(vcore) / 2) * 1000
      let current = -i(vsup) * 1000
      echo "row $celsius $supply $bias $&offset $&current"
    end
  end
end
.endc
.end
