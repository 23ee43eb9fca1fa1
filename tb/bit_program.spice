* bit_program: fuse_bit program current into a fresh 250 Ohm bench fuse
.include prog_fuse.spice

* SUPPLIES
vdd VDD 0 {vdd}
vss VSS 0 0
vpp VPP 0 {vpp}

* BIT
* SL carries the ladder's 10 kOhm shunt and the trunk's capacitance, as in the bank.
xbit VDD VSS VPP FUSE SL SEL PGM fuse_bit
xfuse FUSE VSS prog_fuse r_fresh=250
rshunt SL VSS 10k
csl SL VSS 2p

* CONTROL
* SEL and PGM come from the kit buffer on the bench's VDD, as in bit_pair_rig.spice. PGM is high from
* 0.5 to 3.5 us.
xdrv_sel l_sel 0 0 VDD VDD SEL sky130_fd_sc_hd__buf_2
xdrv_pgm l_pgm 0 0 VDD VDD PGM sky130_fd_sc_hd__buf_2
cr_sel SEL 0 60f
cr_pgm PGM 0 60f
vl_sel l_sel 0 0
vl_pgm l_pgm 0 pwl(0 0 0.5u 0 0.5002u {vdd} 3.5u {vdd} 3.5002u 0)

.tran 5n 4u
.control
set num_threads=1
save FUSE xfuse.current
run

* From 0.5 to 1.5 us into the pulse, as program measures it, before the bench fuse can blow
meas tran i_fresh_250 avg v(xfuse.current) from=1u to=2u
print i_fresh_250
.endc
.end
