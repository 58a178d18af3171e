* sixteen ordered pairs of (A,B) after a warm-up cycle, de Bruijn order
* cycle k: evaluate from 4k ns, precharge from 4k+2 ns
*
* cycle   0  1  2  3  4  5  6  7  8  9 10 11 12 13 14 15 16
* A       1  0  0  0  0  1  0  1  0  0  1  0  1  1  1  1  1
* B       1  0  0  1  0  0  0  1  1  1  0  1  1  0  0  1  1

Va_t A_T 0 pwl(
+ 0n 0 0.05n 1.8 2n 1.8 2.05n 0
+ 20n 0 20.05n 1.8 22n 1.8 22.05n 0
+ 28n 0 28.05n 1.8 30n 1.8 30.05n 0
+ 40n 0 40.05n 1.8 42n 1.8 42.05n 0
+ 48n 0 48.05n 1.8 50n 1.8 50.05n 0
+ 52n 0 52.05n 1.8 54n 1.8 54.05n 0
+ 56n 0 56.05n 1.8 58n 1.8 58.05n 0
+ 60n 0 60.05n 1.8 62n 1.8 62.05n 0
+ 64n 0 64.05n 1.8 66n 1.8 66.05n 0)

Va_f A_F 0 pwl(
+ 4n 0 4.05n 1.8 6n 1.8 6.05n 0
+ 8n 0 8.05n 1.8 10n 1.8 10.05n 0
+ 12n 0 12.05n 1.8 14n 1.8 14.05n 0
+ 16n 0 16.05n 1.8 18n 1.8 18.05n 0
+ 24n 0 24.05n 1.8 26n 1.8 26.05n 0
+ 32n 0 32.05n 1.8 34n 1.8 34.05n 0
+ 36n 0 36.05n 1.8 38n 1.8 38.05n 0
+ 44n 0 44.05n 1.8 46n 1.8 46.05n 0)

Vb_t B_T 0 pwl(
+ 0n 0 0.05n 1.8 2n 1.8 2.05n 0
+ 12n 0 12.05n 1.8 14n 1.8 14.05n 0
+ 28n 0 28.05n 1.8 30n 1.8 30.05n 0
+ 32n 0 32.05n 1.8 34n 1.8 34.05n 0
+ 36n 0 36.05n 1.8 38n 1.8 38.05n 0
+ 44n 0 44.05n 1.8 46n 1.8 46.05n 0
+ 48n 0 48.05n 1.8 50n 1.8 50.05n 0
+ 60n 0 60.05n 1.8 62n 1.8 62.05n 0
+ 64n 0 64.05n 1.8 66n 1.8 66.05n 0)

Vb_f B_F 0 pwl(
+ 4n 0 4.05n 1.8 6n 1.8 6.05n 0
+ 8n 0 8.05n 1.8 10n 1.8 10.05n 0
+ 16n 0 16.05n 1.8 18n 1.8 18.05n 0
+ 20n 0 20.05n 1.8 22n 1.8 22.05n 0
+ 24n 0 24.05n 1.8 26n 1.8 26.05n 0
+ 40n 0 40.05n 1.8 42n 1.8 42.05n 0
+ 52n 0 52.05n 1.8 54n 1.8 54.05n 0
+ 56n 0 56.05n 1.8 58n 1.8 58.05n 0)
