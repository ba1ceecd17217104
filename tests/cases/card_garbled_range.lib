* model card with a garbled temperature range
* Valid range for model
* Temp: -40C - +12S C
.lib hbt_typ
.endl hbt_typ
