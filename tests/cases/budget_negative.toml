# budget inputs with a negative capacitor allotment
[loop]
oversampling = -128
