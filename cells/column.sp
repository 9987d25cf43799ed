* column readout: one column from pixel to buffered cds output
.subckt column VDDA VDDPIX VDDD VSS IREF VTEST PD COL COLS OUT VCL EN_I SEL_I RST_I TX_I SELT_I RSTT_I SHR_I SHS_I

* control shifters
xls_en   EN_I   en   enb   VDDD VDDA VSS ls
xls_sel  SEL_I  sel  selb  VDDD VDDA VSS ls
xls_rst  RST_I  rst  rstb  VDDD VDDA VSS ls
xls_tx   TX_I   tx   txb   VDDD VDDA VSS ls
xls_selt SELT_I selt seltb VDDD VDDA VSS ls
xls_rstt RSTT_I rstt rsttb VDDD VDDA VSS ls
xls_shr  SHR_I  shr  shrb  VDDD VDDA VSS ls
xls_shs  SHS_I  shs  shsb  VDDD VDDA VSS ls

* pixels
xpix  PD tx rst sel COL VDDPIX VSS pixel
xtpix VTEST rstt rsttb selt COL VDDPIX VDDA VSS tpixel

* sink, boost and cds, drawn as one cell; the boost output drives the cascode gate here
xcore COL COLS vg vg ibn vbp vbn vcn vref VCL s shr shrb shs shsb en enb VDDA VSS core
xbias IREF en enb ibn vbp vbn vcn vb vref VCL VDDA VSS bias
xbuf  s OUT vb en enb VDDA VSS buf

* wire estimate: control lines run the column's height, bias lines cross the block
cw_en   en   VSS 20f
cw_enb  enb  VSS 20f
cw_tx   tx   VSS 15f
cw_rst  rst  VSS 15f
cw_sel  sel  VSS 15f
cw_selt selt VSS 15f
cw_rstt rstt VSS 15f
cw_rsttb rsttb VSS 15f
cw_shr  shr  VSS 10f
cw_shrb shrb VSS 10f
cw_shs  shs  VSS 10f
cw_shsb shsb VSS 10f
cw_ibn  ibn  VSS 5f
cw_vb   vb   VSS 5f
cw_vref vref VSS 5f
cw_s    s    VSS 5f
.ends
