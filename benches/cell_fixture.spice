* ==============================================================================
* cell_fixture.spice   Line drives and column load around one cell
* ==============================================================================
* Each source impedance gives the edge of the driver block it stands for
* (true lines 0.3 ns, complement lines 1 ns, PRE 150 ps, WL 0.5 ns).

* ------------------------------------------------------------------------------
* line drives
* ------------------------------------------------------------------------------
* true lines of the row, 3 kohm into 40 fF of wire and the other 15 cells
* complement lines of the array, 1.5 kohm into 290 fF
RC0   sc0   c0   3k
RC1   sc1   c1   3k
RC2   sc2   c2   3k
RC3   sc3   c3   3k
RC4   sc4   c4   3k
RC5   sc5   c5   3k
RC6   sc6   c6   3k
RC7   sc7   c7   3k
RC8   sc8   c8   3k
RC9   sc9   c9   3k
RC10  sc10  c10  3k
RC11  sc11  c11  3k
RC12  sc12  c12  3k
RC13  sc13  c13  3k
RC14  sc14  c14  3k
RC15  sc15  c15  3k
RCB0  scb0  cb0  1.5k
RCB1  scb1  cb1  1.5k
RCB2  scb2  cb2  1.5k
RCB3  scb3  cb3  1.5k
RCB4  scb4  cb4  1.5k
RCB5  scb5  cb5  1.5k
RCB6  scb6  cb6  1.5k
RCB7  scb7  cb7  1.5k
RCB8  scb8  cb8  1.5k
RCB9  scb9  cb9  1.5k
RCB10 scb10 cb10 1.5k
RCB11 scb11 cb11 1.5k
RCB12 scb12 cb12 1.5k
RCB13 scb13 cb13 1.5k
RCB14 scb14 cb14 1.5k
RCB15 scb15 cb15 1.5k

XLC0   c0   0 cparasitic C=40f
XLC1   c1   0 cparasitic C=40f
XLC2   c2   0 cparasitic C=40f
XLC3   c3   0 cparasitic C=40f
XLC4   c4   0 cparasitic C=40f
XLC5   c5   0 cparasitic C=40f
XLC6   c6   0 cparasitic C=40f
XLC7   c7   0 cparasitic C=40f
XLC8   c8   0 cparasitic C=40f
XLC9   c9   0 cparasitic C=40f
XLC10  c10  0 cparasitic C=40f
XLC11  c11  0 cparasitic C=40f
XLC12  c12  0 cparasitic C=40f
XLC13  c13  0 cparasitic C=40f
XLC14  c14  0 cparasitic C=40f
XLC15  c15  0 cparasitic C=40f
XLCB0  cb0  0 cparasitic C=290f
XLCB1  cb1  0 cparasitic C=290f
XLCB2  cb2  0 cparasitic C=290f
XLCB3  cb3  0 cparasitic C=290f
XLCB4  cb4  0 cparasitic C=290f
XLCB5  cb5  0 cparasitic C=290f
XLCB6  cb6  0 cparasitic C=290f
XLCB7  cb7  0 cparasitic C=290f
XLCB8  cb8  0 cparasitic C=290f
XLCB9  cb9  0 cparasitic C=290f
XLCB10 cb10 0 cparasitic C=290f
XLCB11 cb11 0 cparasitic C=290f
XLCB12 cb12 0 cparasitic C=290f
XLCB13 cb13 0 cparasitic C=290f
XLCB14 cb14 0 cparasitic C=290f
XLCB15 cb15 0 cparasitic C=290f

* PRE leaf, WL and column pre-charge
RPRE  seval pre   2k
XLPRE pre   0     cparasitic C=10f
RWL   sread wl    2.5k
XLWL  wl    0     cparasitic C=90f
RBLP  sread blpre_b 500
XLBLP blpre_b 0   cparasitic C=10f
ROE   soe   oe    500

* ------------------------------------------------------------------------------
* cell under test, column load and read buffer
* ------------------------------------------------------------------------------
XDUT bl blb wl pre c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15
+    cb0 cb1 cb2 cb3 cb4 cb5 cb6 cb7 cb8 cb9 cb10 cb11 cb12 cb13 cb14 cb15 vdd 0 puf_cell

* access devices of the 7 unselected cells, their Q held at VDD
XMBL  bl  0 vdd 0 sg13_lv_nmos w=0.15u l=1.0u ng=1 m=7
XMBLB blb 0 vdd 0 sg13_lv_nmos w=0.15u l=1.0u ng=1 m=7
* 7 tiles at 0.651 fF (extraction of the drawn cell) and 216 um of Metal4
* at 0.06 fF/um across the 8 stacks
XLBL  bl  0 cparasitic C=17.5f
XLBLB blb 0 cparasitic C=17.5f

XRB bl blb blpre_b oe resp vdd 0 read_buffer
XLRESP resp 0 cparasitic C=20f
