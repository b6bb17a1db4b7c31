* model_cards_missing.lib  Only the first card
.model first_card psp103va             type          =  +1
+ level         =  103.60              tr            =  27.0
