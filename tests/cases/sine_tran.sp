known sines for the raw reader tests
* 1 GHz I and Q, Q lagging I by 90 degrees, 0.4 V amplitude
vi i 0 sin(0 0.4 1g 0 0 90)
vq q 0 sin(0 0.4 1g 0 0 0)
ri i 0 1k
rq q 0 1k
.tran 1p 10n 0 1p
.end
