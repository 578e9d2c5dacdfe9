# refbuf: crossing skew of the splitter

The first splitter had two inverters ahead of the split, two inverters on the ref_p side and a pass gate plus an inverter on the ref_n side. It gave 7.7 ps of skew and 220 ps of delay at tt. Doubling every width raised the skew to 14 ps, and stronger cross-coupled inverters at the outputs also made it worse (5 to 8 ps more at ss), because they load the two outputs differently during the transition.

Two changes fixed it. The split now follows the input inverter directly, which removes a stage and brings the delay to 148 ps, and the pass gate NMOS and PMOS are sized separately: the NMOS sets the rising ref_p crossing and the PMOS the falling one. With 1.3 um and 4.8 um the skew is 0.6 ps at tt, 5.9 ps at ss and 5.6 ps at ff (scratch runs of the refbuf testbench with 5 ps steps).
