dac8 headroom of every cascode and source

.include $ROOT/circuits/dac8_core.spice
* circuit of the ramp bench, start position 0
.include $ROOT/benches/ramp_circuit.spice

* The vdsat of each device is read by its schematic path. An extracted array renumbers
* its devices, and the run then fails at the first path that is missing.

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
foreach code 0 128 255
  * solve the code and write the supplies, outputs and bias lines
  alter VCODE dc = $code
  op
  wrdata headroom_{$code}.txt v(avdd) v(outp) v(outn) v(iref) v(xdut.vcn)

  * write node A, the switch gates, the cascode and each unit of every unary source
  foreach cell 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let node_a = v(xdut.a_{$cell})
    let gate_n = v(xdut.xrow.gnu_{$cell})
    let gate_p = v(xdut.xrow.gpu_{$cell})
    let cascode_vds = v(xdut.a_{$cell}) - v(xdut.xua.x{$cell}.s)
    let cascode_vdsat = @m.xdut.xua.x{$cell}.xc.msky130_fd_pr__nfet_01v8[vdsat]
    let source_vds = v(xdut.xua.x{$cell}.s)
    set vectors = ( node_a gate_n gate_p cascode_vds cascode_vdsat source_vds )
    foreach unit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
      let source_vdsat_{$unit} = @m.xdut.xua.x{$cell}.xs.xu{$unit}.msky130_fd_pr__nfet_01v8[vdsat]
      set vectors = ( $vectors source_vdsat_{$unit} )
    end
    wrdata headroom_{$code}_u{$cell}.txt $vectors
  end

  * write the same for the binary cells of 1, 2, 4 and 8 units
  foreach cell 0 1 2 3
    let node_a = v(xdut.b_{$cell})
    let gate_n = v(xdut.xrow.gnb_{$cell})
    let gate_p = v(xdut.xrow.gpb_{$cell})
    let cascode_vds = v(xdut.b_{$cell}) - v(xdut.xbs.s{$cell})
    let cascode_vdsat = @m.xdut.xbs.xc{$cell}.msky130_fd_pr__nfet_01v8[vdsat]
    let source_vds = v(xdut.xbs.s{$cell})
    set vectors = ( node_a gate_n gate_p cascode_vds cascode_vdsat source_vds )
    if $cell = 0
      set units = ( 0 )
    end
    if $cell = 1
      set units = ( 0 1 )
    end
    if $cell = 2
      set units = ( 0 1 2 3 )
    end
    if $cell = 3
      set units = ( 0 1 2 3 4 5 6 7 )
    end
    foreach unit $units
      let source_vdsat_{$unit} = @m.xdut.xbs.x{$cell}u{$unit}.xu.msky130_fd_pr__nfet_01v8[vdsat]
      set vectors = ( $vectors source_vdsat_{$unit} )
    end
    wrdata headroom_{$code}_b{$cell}.txt $vectors
  end
  echo "solved the operating point at code $code"
end
.endc
.end
