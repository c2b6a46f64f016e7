* cells of the model bench
* mcc, extracted by Magic
