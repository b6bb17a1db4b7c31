* model_cards_garbled.lib  A continuation line that does not read
.model first_card psp103va             type          =  +1
+ level         =  103.60              tr            =  27.0

.model second_card pspnqs103va         type          =  +1
+ level         =  103.60              rgo           =  'rfmode * 40.0
+ rshg          =  'rfmode * 3.0'
