* The cells of bench core
* core, extracted by Magic
