* The cells of bench ac
* lna_coreÿþ, extracted
