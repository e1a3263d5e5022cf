* distia recovery bench on the netlisted cells
.include ../../build/cells/bias_gm.spice
.include ../../build/cells/inbias.spice
.include ../../build/cells/cgstage.spice
.include ../../build/cells/ota.spice
.include ../../build/cells/capfb.spice
.include ../../build/cells/pseudores.spice
.include ../../build/cells/buffer.spice
.include ../../build/cells/settle.spice
.include ../recovery.sp
