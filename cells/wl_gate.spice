* Local wordline gate of the divided wordline

.subckt wl_gate GWL GWLB GSB LWL VDD VSS

* PULL-UP
* The source is the global wordline, not VDD, so in every other row a struck pull-up meets 0 V.
XMP LWL GSB GWL VDD sg13_lv_pmos w=0.6u l=0.13u  $ 8 access gates and 35 um of local wire, about 6 fF

* PULL-DOWNS
* Both gates sit high in idle and draw gate current through the complement lines, so they are
* at minimum width.
XMNS LWL GSB VSS VSS sg13_lv_nmos w=0.15u l=0.13u   $ closed group
XMNW LWL GWLB VSS VSS sg13_lv_nmos w=0.15u l=0.13u  $ other rows of the open group

.ends wl_gate
