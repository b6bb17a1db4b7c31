* model_cards_unequal.lib  Two small cards that differ
.model first_card psp103va             type          =  +1
+ level         =  103.60              tr            =  27.0
+ rgo           =  'rfmode * 40.0'     rint          =  1.3025e-11
+ dwq           = -1e-08               cfrw          =  2e-16

.model second_card pspnqs103va         type          =  +1
+ level         =  103.60              tr            =  27.0
+ rgo           =  'rfmode*40.0'       rint          =  1.3025e-11
+ dwq           = '-1e-08 +rfmode*(4.8062e-07 )'
+ swnqs         =  'rfmode * 5.0'      rbulko        =  'rfmode * 0.002 * ng/w'
