* drawn core: sink, boost amplifier, cds capacitors and switches
* COLS is the sink's own end of the column line and VGA the boost output; the column level
* joins COLS to COL and VGA to VG
.subckt core COL COLS VG VGA IBN VBP VBN VCN VREF VCL S SHR SHRB SHS SHSB EN ENB VDDA VSS
xsink  COLS x VG IBN EN ENB VSS sink
xboost x VREF VGA VBP VBN VCN EN ENB VDDA VSS boost
xcds   COL VCL S SHR SHRB SHS SHSB VDDA VSS cds
.ends
