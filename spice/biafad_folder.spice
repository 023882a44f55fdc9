* ============================================================================
* biafad_folder.spice   one folder of ten sampling pairs
* ============================================================================

.subckt biafad_folder TOPP TOPN TP0 TP1 TP2 TP3 TP4 TP5 TP6 TP7 TP8 TP9 TN0 TN1 TN2 TN3 TN4 TN5 TN6
+ TN7 TN8 TN9 GP0 GP1 GP2 GP3 GP4 GP5 GP6 GP7 GP8 GP9 GN0 GN1 GN2 GN3 GN4 GN5 GN6 GN7 GN8 GN9 OUTA
+ OUTB VBN VCASC TRKB ENA AVDD AVSS

* pairs alternately cross-connected; slice 0 is the end pair below the range
xs0  TOPP TOPN TP0 TN0 GP0 GN0 XB XA VBN ENA AVSS biafad_fslice
xs1  TOPP TOPN TP1 TN1 GP1 GN1 XA XB VBN ENA AVSS biafad_fslice
xs2  TOPP TOPN TP2 TN2 GP2 GN2 XB XA VBN ENA AVSS biafad_fslice
xs3  TOPP TOPN TP3 TN3 GP3 GN3 XA XB VBN ENA AVSS biafad_fslice
xs4  TOPP TOPN TP4 TN4 GP4 GN4 XB XA VBN ENA AVSS biafad_fslice
xs5  TOPP TOPN TP5 TN5 GP5 GN5 XA XB VBN ENA AVSS biafad_fslice
xs6  TOPP TOPN TP6 TN6 GP6 GN6 XB XA VBN ENA AVSS biafad_fslice
xs7  TOPP TOPN TP7 TN7 GP7 GN7 XA XB VBN ENA AVSS biafad_fslice
xs8  TOPP TOPN TP8 TN8 GP8 GN8 XB XA VBN ENA AVSS biafad_fslice
xs9  TOPP TOPN TP9 TN9 GP9 GN9 XA XB VBN ENA AVSS biafad_fslice

* cascodes, loads, offset current into XB
xload XA XB OUTA OUTB VCASC TRKB VBN ENA AVDD AVSS biafad_fload

.ends biafad_folder
