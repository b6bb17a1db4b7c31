* model_cards_twice.lib  The second card written twice
.model first_card psp103va             type          =  +1
+ level         =  103.60              tr            =  27.0

.model second_card pspnqs103va         type          =  +1
+ level         =  103.60              tr            =  27.0

.model second_card pspnqs103va         type          =  +1
+ level         =  103.60              tr            =  25.0
