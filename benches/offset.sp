* Edeon sense amplifier offset bench

.include $ROOT/cells/edeon_io.spice

* Wire load scale, 1 unless the corner sets it
.param wire_scale=1

* supplies
Vvdd vdd 0 {vdd}
Vvss vss 0 0

* column stand-in: 16 fF for 16 access drains, 4.3 fF of wire, and a precharge, held off here,
* with the devices of cells/edeon_precharge.spice
.subckt column_standin bl blb pre_b vdd vss
Cbl bl vss 16f
Cblb blb vss 16f
Cwire_bl bl vss {4.3f*wire_scale}
Cwire_blb blb vss {4.3f*wire_scale}
Xprecharge_bl bl pre_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xprecharge_blb blb pre_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends column_standin

* bitlines 50 mV below vdd, split by the search
* The sources hang from vdd, so the levels follow the corner's supply. The 20 kohm
* feeds leave the bitlines nearly floating while the amplifier resolves.
Vbl bl_level vdd dc -0.05
Vblb blb_level vdd dc -0.05
Rbl bl_level bl 20k
Rblb blb_level blb 20k

* control inputs
Vrst_n rst_n_source 0 pwl(0 0 0.5n 0 0.55n {vdd})
Vsae sae_source 0 pwl(0 0 1n 0 1.05n {vdd})
Visolate isolate_source 0 pwl(0 0 0.9n 0 0.95n {vdd})
Xbuffer_rst_n rst_n_source vss vss vdd vdd rst_n sky130_fd_sc_hd__buf_2
Xbuffer_sae sae_source vss vss vdd vdd sae sky130_fd_sc_hd__buf_4
Xbuffer_isolate isolate_source vss vss vdd vdd isolate sky130_fd_sc_hd__buf_4
Xbuffer_low vss vss vss vdd vdd low sky130_fd_sc_hd__buf_2
Xbuffer_high vdd vss vss vdd vdd high sky130_fd_sc_hd__buf_2

* sae load of the 15 other amplifiers and its wire across them, 7 fF an
* amplifier, a margin over the 4.5 fF of the present tail and reset gates
* The wire stands in for the other slices at their extracted 6.22 fF of sae and
* 1.56 fF of isolate each, to every other net; the slice under test carries its own.
Csae sae vss 103f
Cwire_sae sae vss {93.3f*wire_scale}

* isolate load of the other amplifiers, two 0.64 um gates each, and its wire
Cisolate isolate vss 34f
Cwire_isolate isolate vss {23.4f*wire_scale}

* device under test
Xio bl blb low low isolate sae rst_n dout sense_one_b sense_zero_b vdd vss edeon_io
Xcolumn bl blb high vdd vss column_standin
Cdout dout vss 10f

* Bisect the split (bl - blb) between -100 and +100 mV in 10 steps, 0.2 mV apart at
* the end. offset_mv is the split at which the amplifier turns over, so a positive
* offset means bl must sit above blb before sense_one_b falls. The output latch
* holds 0, and flipping it during the decision adds about +3.6 mV. A step at which
* neither output has fallen below vdd/2 means the split sits on the turning point
* within the latch's metastable window. Once the bracket is 2 mV wide or less, the
* search ends there and takes that split; earlier, it stops and prints no
* offset_mv, so the run has no figure and fails. A search whose bracket still
* touches -100 or +100 mV at the end prints no offset_mv either, since the turning
* point may lie beyond it. Each run's plot is destroyed before the
* search vectors are updated, since a vector made while the run's plot is current
* would shadow them. Each step runs to 4 ns: with the drawn slices' sae wire, a
* split of 3 mV was still undecided at 3 ns at the crossing ss_1v62_125c.
.control
let search_low = -0.1
let search_high = 0.1
let search_step = 0
set search_failed = 0
while search_step < 10
  let search_split = (search_low + search_high) / 2
  let bl_shift = -0.05 + search_split / 2
  let blb_shift = -0.05 - search_split / 2
  alter vbl dc = bl_shift
  alter vblb dc = blb_shift

  * fire sae and see which output fell
  tran 2p 4n
  let last = length(time) - 1
  let one_end = v(sense_one_b)[last]
  let zero_end = v(sense_zero_b)[last]
  let half_supply = v(vdd)[last] / 2
  if (one_end < half_supply) | (zero_end < half_supply)
    set decided = 1
  else
    set decided = 0
  end
  if one_end < zero_end
    set turned = 1
  else
    set turned = 0
  end
  destroy all

  * end at a late step with no decision, fail at an early one
  if $decided = 0
    let bracket = search_high - search_low
    if bracket > 0.002
      set search_failed = 1
      echo offset search: no decision at step $&search_step
      break
    end
    let search_low = search_split
    let search_high = search_split
    echo offset search: balanced at step $&search_step split $&search_split V
    break
  end

  * keep the half that holds the turning point
  if $turned = 1
    let search_high = search_split
  else
    let search_low = search_split
  end
  let split_mv = 1e3 * search_split
  echo step $&search_step split $&split_mv mV one fell $turned
  let search_step = search_step + 1
end

* fail where the turning point lies at or beyond the search's bounds
if $search_failed = 0
  if (search_low < -0.0999) | (search_high > 0.0999)
    set search_failed = 1
    echo offset search: the turning point lies at or beyond 100 mV
  end
end

* print the figure only after a full search
if $search_failed = 0
  let offset_mv = 1e3 * (search_low + search_high) / 2
  echo offset_mv = $&offset_mv
end
.endc

.end
