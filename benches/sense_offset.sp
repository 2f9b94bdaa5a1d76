* sense amplifier input offset

* supplies
vvddp vddp 0 {vdd}
vvdda vdda 0 {vdda}

* bitline pair below VDDA by the common mode, split by the bisection
vbl bl_source vdda dc -0.25
vblb blb_source vdda dc -0.25
rbl bl_source bl 10k
rblb blb_source blb 10k

* bitline capacitance standing in for 16 cells and their wire, precharge off
cbl bl 0 {12f*cwire}
cblb blb 0 {12f*cwire}
xpch bl blb vdda vdda precharge

* selected column, write path idle
xmux bl blb rbl rblb wbl wblb 0 0 vdda 0 column_mux
xwd wbl wblb 0 0 0 write_driver
cw_rbl rbl 0 {0.15f*20*cwire}
cw_rblb rblb 0 {0.15f*20*cwire}

* sense enable from VDDA-supplied kit cells, SAE_B one stage behind SAE
vsae sae_in 0 pulse(0 {vdda} 0.5n 50p 50p 2n 4n)
xsaen saen sae_in vdda 0 sg13g2_inv_1
xsae sae saen vdda 0 sg13g2_inv_2
xsaeb sae_b saen vdda 0 sg13g2_buf_1

* amplifier and its load
xsa rbl rblb sae sae_b so sob vdda 0 sense_amp
xol so sob q vddp 0 output_latch
xload qload q vddp 0 sg13g2_inv_1
cw_q q 0 {0.15f*50*cwire}

.control
set num_threads=1
save v(so) v(sob) v(vdda)
set failed = 0
let offsets = vector(2) * 0

* By sense enable the low bitline has fallen 500 to 800 mV from VDDA and the
* high one stays near VDDA, so the pair sits 250 to 400 mV below VDDA.
let index = 0
foreach common 0.25 0.4

  * check that the range holds the offset (steps 1 and 2), then bisect it to 1 mV
  set low = -0.128
  set high = 0.128
  foreach step 1 2 3 3 3 3 3 3 3 3
    if $step = 1
      let split = $high
    end
    if $step = 2
      let split = $low
    end
    if $step = 3
      let split = ($low + $high) / 2
    end
    let side = -$common + split / 2
    let other = -$common - split / 2
    alter vbl dc = $&side
    alter vblb dc = $&other
    tran 20p 2.5n
    let last = length(v(so)) - 1
    let half = v(vdda)[0] / 2
    let one = v(so)[last] lt half and v(sob)[last] gt half
    let zero = v(sob)[last] lt half and v(so)[last] gt half
    let idle = vecmin(v(so) + 10 * (time gt 0.45n))
    let idleb = vecmin(v(sob) + 10 * (time gt 0.45n))
    if idle lt half or idleb lt half
      echo sense_offset: an output is low before SAE rises
      set failed = 1
    end
    let balanced = one eq zero
    if $step lt 3 and balanced
      echo sense_offset: no clean decision at the end of the range, $&split V, common mode $common V below VDDA
      set failed = 1
    end
    if $step = 1 and zero
      echo sense_offset: offset above the search range at $common V below VDDA
      set failed = 1
    end
    if $step = 2 and one
      echo sense_offset: offset below the search range at $common V below VDDA
      set failed = 1
    end
    * Within a few tenths of a millivolt of the offset the latch is still balanced
    * when sense enable ends, so that split is taken as the offset.
    if $step = 3
      if balanced
        set low = "$&split"
        set high = "$&split"
      else
        if one
          set high = "$&split"
        else
          set low = "$&split"
        end
      end
    end
    destroy all
  end
  let offsets[index] = ($low + $high) / 2 * 1000
  let index = index + 1
end

* worst of the two common modes, sign kept
if $failed = 0
  let offset_cm250_mv = offsets[0]
  let offset_cm400_mv = offsets[1]
  let offset_mv = offsets[0]
  if abs(offsets[1]) gt abs(offsets[0])
    let offset_mv = offsets[1]
  end
  echo "offset_cm250_mv = $&offset_cm250_mv"
  echo "offset_cm400_mv = $&offset_cm400_mv"
  echo "offset_mv = $&offset_mv"
end
.endc
.end
