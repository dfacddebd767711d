| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| fast_settle low: time from the supply passing 1.6 V after a dip until VREF stays within 1 % of its value before the dip | at most 200 | 231.4 | us | fast_hot depth=0.6 width=500u | 0 | 231.4 | missed |
| fast_settle low: VREF's largest rise above its value before a dip, once the supply passes 1.6 V again | at most 5 | 6.75 | % | tt depth=0.6 width=500u | 0 | 6.75 | missed |
