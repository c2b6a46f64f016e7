* cells of the ac bench
* mcc, extracted by Magic
