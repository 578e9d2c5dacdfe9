# First DRC and LVS runs of the drawn line

Each item was seen in `signoff run signoff/vcdl.toml --only drc` or `signoff extract signoff/vcdl.toml vcdl`
on the layout that layout/vcdl.py wrote, and is fixed in the script.

- Channel constraints: with both rows' stubs in one channel, the stubs of the pair row and of the
  tail row shared columns and the track order had a cycle. Each row now has a channel of its own,
  and metal4 connectors join the nets that both rows use, in a column clear of every stub.
- vdd shorted to vss: the inverter's VPWR and VGND stubs were given the same x. They now sit 1.7 um apart.
- The kit inverter's well floated: the tap cell was placed 0.3 um away. Kit cells now abut on their
  own boundary, so the tap cell ties the well.
- Implant and tap spacing: rings 0.3 um apart broke psdm.1 and difftap.3. Rings are now 0.4 um apart,
  and the stage row and the buffer row have 1.5 um between them.
- Well spacing: PMOS devices on one body now share one well drawn over the whole run; different
  bodies stay 1.4 um apart.
- MIM spacing (capm.2b): other metal3 must keep 1.2 um from a bottom plate. Devices next to a MIM are
  1.4 um away, and the top plate's via to its stub sits 1.6 um past the plate.
- Metal1 notches at the gate vias and metal3 area at the connectors: the gate bar now covers the pads
  and the via, and the via3 landings are 0.5 um squares on a 1 um connector pitch.
- The phase outputs were open: the output track had moved to the upper channel and no longer reached
  the riser. The riser now starts from that channel's track, which runs to the right edge.
- Far gate contacts: pair fingers of 0.25 um and the inverters' short fingers get their gate contacts
  on alternate sides, and a via on the far pads could not clear both the diffusion contacts and the
  ring's metal1 strip. Those devices now reach their body on the ring's li1, and the far pads hang on
  the same stub as the near ones.
- Long stubs: the buffer's upper row aligned every device to the 47 um resistors' far edge, so the
  small inverters hung on 45 um stubs and their nodes carried 35 to 60 fF. Each run of devices on one
  body rail now keeps its near edge at the channel: stage1 of the buffer went from 39 to 11 fF.
- Connectors: joining the two channels of a block only at its right end made every net that both rows
  use span the block. Connector columns now sit between the devices that share those nets.
- Wire loads: `signoff run signoff/vcdl.toml` refused the estimated wire loads (Cw) of the drawn
  leaves as ideal elements; they are gone from delay_cell, outbuf, outbuf_bias and vcdl.
- Track order: the channel assignment broke ties between nets that start at the same x in the order of a
  Python set, which changes with the interpreter's hash seed, so two runs of the script could draw
  different tracks (214 shapes differed between two builds). Ties now go by net name; builds with hash
  seeds 1 and 2 are identical.
