# RBL CAPACITANCE
# rbl.c_rbl_ff of `signoff sim signoff/sram11t.toml rbl -j 4` on the extracted
# sram11t_col16, run at commit a265fcf on 2026-12-26.
set rbl_run "signoff sim at a265fcf"    ;# named in the sizes file
set rbl_capacitance {
    {tt 27}   40.06
    {tt -40}  40.15
    {tt 125}  40.35
    {ss -40}  40.28
    {ss 125}  40.85
    {ff -40}  39.24
    {ff 125}  40.34
    {sf -40}  39.78
    {sf 125}  39.52
    {fs -40}  40.49
    {fs 125}  41.44
}
set rbl_width 0.42      ;# um, NM5 to NM7 of the measured column
set rbl_drains 18       ;# NM5 drains on RBL, 16 rows and 2 dummy rows
