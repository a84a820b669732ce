rtl/ortus_pkg.sv
rtl/mash2.sv
rtl/sync_bit.sv
rtl/reset_sync.sv
rtl/bus_sync.sv
rtl/gray_count.sv
rtl/gray_sample.sv
rtl/lordet.sv
rtl/lockdet.sv
rtl/fcount.sv
rtl/seq.sv
rtl/regs.sv
rtl/ortus_logic.sv
