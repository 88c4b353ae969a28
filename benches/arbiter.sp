arbiter decisions
* supply
vdd vdd 0 {vdd}

* drive the main clock a
va_source a_source 0 pwl(
+ 0 0 0.27500n 0 0.32500n {vdd} 0.77500n {vdd}
+ 0.82500n 0 1.27500n 0 1.32500n {vdd} 1.77500n {vdd}
+ 1.82500n 0 2.27500n 0 2.32500n {vdd} 2.77500n {vdd}
+ 2.82500n 0 3.27500n 0 3.32500n {vdd} 3.77500n {vdd}
+ 3.82500n 0 4.27500n 0 4.32500n {vdd} 4.77500n {vdd}
+ 4.82500n 0 5.27500n 0 5.32500n {vdd} 5.77500n {vdd}
+ 5.82500n 0 6.27500n 0 6.32500n {vdd} 6.77500n {vdd}
+ 6.82500n 0 7.27500n 0 7.32500n {vdd} 7.77500n {vdd}
+ 7.82500n 0 8.27500n 0 8.32500n {vdd} 8.77500n {vdd}
+ 8.82500n 0 9.27500n 0 9.32500n {vdd} 9.77500n {vdd}
+ 9.82500n 0 10.27500n 0 10.32500n {vdd} 10.77500n {vdd}
+ 10.82500n 0 11.27500n 0 11.32500n {vdd} 11.77500n {vdd}
+ 11.82500n 0 12.27500n 0 12.32500n {vdd} 12.77500n {vdd}
+ 12.82500n 0 13.27500n 0 13.32500n {vdd} 13.77500n {vdd}
+ 13.82500n 0 14.27500n 0 14.32500n {vdd} 14.77500n {vdd}
+ 14.82500n 0 15.27500n 0 15.32500n {vdd} 15.77500n {vdd}
+ 15.82500n 0 16.27500n 0 16.32500n {vdd} 16.77500n {vdd}
+ 16.82500n 0 17.27500n 0 17.32500n {vdd} 17.77500n {vdd}
+ 17.82500n 0 18.27500n 0 18.32500n {vdd} 18.77500n {vdd}
+ 18.82500n 0 19.27500n 0 19.32500n {vdd} 19.77500n {vdd}
+ 19.82500n 0 20.27500n 0 20.32500n {vdd} 20.77500n {vdd}
+ 20.82500n 0 21.27500n 0 21.32500n {vdd} 21.77500n {vdd}
+ 21.82500n 0 22.27500n 0 22.32500n {vdd} 22.77500n {vdd}
+ 22.82500n 0 23.27500n 0 23.32500n {vdd} 23.77500n {vdd}
+ 23.82500n 0 24.27500n 0 24.32500n {vdd} 24.77500n {vdd}
+ 24.82500n 0 25.27500n 0 25.32500n {vdd} 25.77500n {vdd}
+ 25.82500n 0 26.27500n 0 26.32500n {vdd} 26.77500n {vdd}
+ 26.82500n 0 27.27500n 0 27.32500n {vdd} 27.77500n {vdd}
+ 27.82500n 0 28.27500n 0 28.32500n {vdd} 28.77500n {vdd}
+ 28.82500n 0 29.27500n 0 29.32500n {vdd} 29.77500n {vdd}
+ 29.82500n 0 30.27500n 0 30.32500n {vdd} 30.77500n {vdd}
+ 30.82500n 0 31.27500n 0 31.32500n {vdd} 31.77500n {vdd}
+ 31.82500n 0 32.27500n 0 32.32500n {vdd} 32.77500n {vdd}
+ 32.82500n 0 33.27500n 0 33.32500n {vdd} 33.77500n {vdd}
+ 33.82500n 0 34.27500n 0 34.32500n {vdd} 34.77500n {vdd}
+ 34.82500n 0 35.27500n 0 35.32500n {vdd} 35.77500n {vdd}
+ 35.82500n 0 36.27500n 0 36.32500n {vdd} 36.77500n {vdd}
+ 36.82500n 0 37.27500n 0 37.32500n {vdd} 37.77500n {vdd}
+ 37.82500n 0 38.27500n 0 38.32500n {vdd} 38.77500n {vdd}
+ 38.82500n 0 39.27500n 0 39.32500n {vdd} 39.77500n {vdd}
+ 39.82500n 0 40.27500n 0 40.32500n {vdd} 40.77500n {vdd}
+ 40.82500n 0 41.27500n 0 41.32500n {vdd} 41.77500n {vdd}
+ 41.82500n 0 42.27500n 0 42.32500n {vdd} 42.77500n {vdd}
+ 42.82500n 0 43.27500n 0 43.32500n {vdd} 43.77500n {vdd}
+ 43.82500n 0 44.27500n 0 44.32500n {vdd} 44.77500n {vdd}
+ 44.82500n 0 45.27500n 0 45.32500n {vdd} 45.77500n {vdd}
+ 45.82500n 0 46.27500n 0 46.32500n {vdd} 46.77500n {vdd}
+ 46.82500n 0 47.27500n 0 47.32500n {vdd} 47.77500n {vdd}
+ 47.82500n 0 48.27500n 0 48.32500n {vdd} 48.77500n {vdd}
+ 48.82500n 0 49.27500n 0 49.32500n {vdd} 49.77500n {vdd}
+ 49.82500n 0 50.27500n 0 50.32500n {vdd} 50.77500n {vdd}
+ 50.82500n 0 51.27500n 0 51.32500n {vdd} 51.77500n {vdd}
+ 51.82500n 0 52.27500n 0 52.32500n {vdd} 52.77500n {vdd}
+ 52.82500n 0 53.27500n 0 53.32500n {vdd} 53.77500n {vdd}
+ 53.82500n 0 54.27500n 0 54.32500n {vdd} 54.77500n {vdd}
+ 54.82500n 0 55.27500n 0 55.32500n {vdd} 55.77500n {vdd}
+ 55.82500n 0 56.27500n 0 56.32500n {vdd} 56.77500n {vdd}
+ 56.82500n 0 57.27500n 0 57.32500n {vdd} 57.77500n {vdd}
+ 57.82500n 0 58.27500n 0 58.32500n {vdd} 58.77500n {vdd}
+ 58.82500n 0 59.27500n 0 59.32500n {vdd} 59.77500n {vdd}
+ 59.82500n 0 60.27500n 0 60.32500n {vdd} 60.77500n {vdd}
+ 60.82500n 0 61.27500n 0 61.32500n {vdd} 61.77500n {vdd}
+ 61.82500n 0 62.27500n 0 62.32500n {vdd} 62.77500n {vdd}
+ 62.82500n 0 63.27500n 0 63.32500n {vdd} 63.77500n {vdd}
+ 63.82500n 0 64.27500n 0 64.32500n {vdd} 64.77500n {vdd}
+ 64.82500n 0 65.27500n 0 65.32500n {vdd} 65.77500n {vdd}
+ 65.82500n 0 66.27500n 0 66.32500n {vdd} 66.77500n {vdd}
+ 66.82500n 0 67.27500n 0 67.32500n {vdd} 67.77500n {vdd}
+ 67.82500n 0 68.27500n 0 68.32500n {vdd} 68.77500n {vdd}
+ 68.82500n 0 69.27500n 0 69.32500n {vdd} 69.77500n {vdd}
+ 69.82500n 0 70.27500n 0 70.32500n {vdd} 70.77500n {vdd}
+ 70.82500n 0 71.27500n 0 71.32500n {vdd} 71.77500n {vdd}
+ 71.82500n 0 72.27500n 0 72.32500n {vdd} 72.77500n {vdd}
+ 72.82500n 0 73.27500n 0 73.32500n {vdd} 73.77500n {vdd}
+ 73.82500n 0 74.27500n 0 74.32500n {vdd} 74.77500n {vdd}
+ 74.82500n 0 75.27500n 0 75.32500n {vdd} 75.77500n {vdd}
+ 75.82500n 0 76.27500n 0 76.32500n {vdd} 76.77500n {vdd}
+ 76.82500n 0 77.27500n 0 77.32500n {vdd} 77.77500n {vdd}
+ 77.82500n 0 78.27500n 0 78.32500n {vdd} 78.77500n {vdd}
+ 78.82500n 0 79.27500n 0 79.32500n {vdd} 79.77500n {vdd}
+ 79.82500n 0 80.27500n 0 80.32500n {vdd} 80.77500n {vdd}
+ 80.82500n 0 81.27500n 0 81.32500n {vdd} 81.77500n {vdd}
+ 81.82500n 0 82.27500n 0 82.32500n {vdd} 82.77500n {vdd}
+ 82.82500n 0 83.27500n 0 83.32500n {vdd} 83.77500n {vdd}
+ 83.82500n 0 84.27500n 0 84.32500n {vdd} 84.77500n {vdd}
+ 84.82500n 0 85.27500n 0 85.32500n {vdd} 85.77500n {vdd}
+ 85.82500n 0 86.27500n 0 86.32500n {vdd} 86.77500n {vdd}
+ 86.82500n 0 87.27500n 0 87.32500n {vdd} 87.77500n {vdd}
+ 87.82500n 0 88.27500n 0 88.32500n {vdd} 88.77500n {vdd}
+ 88.82500n 0 89.27500n 0 89.32500n {vdd} 89.77500n {vdd}
+ 89.82500n 0 90.27500n 0 90.32500n {vdd} 90.77500n {vdd}
+ 90.82500n 0 91.27500n 0 91.32500n {vdd} 91.77500n {vdd}
+ 91.82500n 0 92.27500n 0 92.32500n {vdd} 92.77500n {vdd}
+ 92.82500n 0 93.27500n 0 93.32500n {vdd} 93.77500n {vdd}
+ 93.82500n 0 94.27500n 0 94.32500n {vdd} 94.77500n {vdd}
+ 94.82500n 0 95.27500n 0 95.32500n {vdd} 95.77500n {vdd}
+ 95.82500n 0 96.27500n 0 96.32500n {vdd} 96.77500n {vdd}
+ 96.82500n 0 97.27500n 0 97.32500n {vdd} 97.77500n {vdd}
+ 97.82500n 0 98.27500n 0 98.32500n {vdd} 98.77500n {vdd}
+ 98.82500n 0 99.27500n 0 99.32500n {vdd} 99.77500n {vdd}
+ 99.82500n 0 100.27500n 0 100.32500n {vdd} 100.77500n {vdd}
+ 100.82500n 0 101.27500n 0 101.32500n {vdd} 101.77500n {vdd}
+ 101.82500n 0 102.27500n 0 102.32500n {vdd} 102.77500n {vdd}
+ 102.82500n 0 103.27500n 0 103.32500n {vdd} 103.77500n {vdd}
+ 103.82500n 0 104.27500n 0 104.32500n {vdd} 104.77500n {vdd}
+ 104.82500n 0 105.27500n 0 105.32500n {vdd} 105.77500n {vdd}
+ 105.82500n 0 106.27500n 0 106.32500n {vdd} 106.77500n {vdd}
+ 106.82500n 0 107.27500n 0 107.32500n {vdd} 107.77500n {vdd}
+ 107.82500n 0 108.27500n 0 108.32500n {vdd} 108.77500n {vdd}
+ 108.82500n 0 109.27500n 0 109.32500n {vdd} 109.77500n {vdd}
+ 109.82500n 0 110.27500n 0 110.32500n {vdd} 110.77500n {vdd}
+ 110.82500n 0 111.27500n 0 111.32500n {vdd} 111.77500n {vdd}
+ 111.82500n 0 112.27500n 0 112.32500n {vdd} 112.77500n {vdd}
+ 112.82500n 0 113.27500n 0 113.32500n {vdd} 113.77500n {vdd}
+ 113.82500n 0 114.27500n 0 114.32500n {vdd} 114.77500n {vdd}
+ 114.82500n 0 115.27500n 0 115.32500n {vdd} 115.77500n {vdd}
+ 115.82500n 0 116.27500n 0 116.32500n {vdd} 116.77500n {vdd}
+ 116.82500n 0 117.27500n 0 117.32500n {vdd} 117.77500n {vdd}
+ 117.82500n 0 118.27500n 0 118.32500n {vdd} 118.77500n {vdd}
+ 118.82500n 0 119.27500n 0 119.32500n {vdd} 119.77500n {vdd}
+ 119.82500n 0 120.27500n 0 120.32500n {vdd} 120.77500n {vdd}
+ 120.82500n 0 121.27500n 0 121.32500n {vdd} 121.77500n {vdd}
+ 121.82500n 0)
ra a_source a_drive 50
xa1 a_mid a_drive vdd 0 sg13g2_inv_2
xa2 a a_mid vdd 0 sg13g2_inv_2

* drive the reference clock b, shifted by each compare's skew
vb_source b_source 0 pwl(
+ 0 0 0.37500n 0 0.42500n {vdd} 0.87500n {vdd}
+ 0.92500n 0 1.17500n 0 1.22500n {vdd} 1.67500n {vdd}
+ 1.72500n 0 2.31500n 0 2.36500n {vdd} 2.81500n {vdd}
+ 2.86500n 0 3.23500n 0 3.28500n {vdd} 3.73500n {vdd}
+ 3.78500n 0 4.28500n 0 4.33500n {vdd} 4.78500n {vdd}
+ 4.83500n 0 5.26500n 0 5.31500n {vdd} 5.76500n {vdd}
+ 5.81500n 0 6.27600n 0 6.32600n {vdd} 6.77600n {vdd}
+ 6.82600n 0 7.27400n 0 7.32400n {vdd} 7.77400n {vdd}
+ 7.82400n 0 8.27520n 0 8.32520n {vdd} 8.77520n {vdd}
+ 8.82520n 0 9.27480n 0 9.32480n {vdd} 9.77480n {vdd}
+ 9.82480n 0 10.17500n 0 10.22500n {vdd} 10.67500n {vdd}
+ 10.72500n 0 11.37500n 0 11.42500n {vdd} 11.87500n {vdd}
+ 11.92500n 0 12.23500n 0 12.28500n {vdd} 12.73500n {vdd}
+ 12.78500n 0 13.31500n 0 13.36500n {vdd} 13.81500n {vdd}
+ 13.86500n 0 14.26500n 0 14.31500n {vdd} 14.76500n {vdd}
+ 14.81500n 0 15.28500n 0 15.33500n {vdd} 15.78500n {vdd}
+ 15.83500n 0 16.27400n 0 16.32400n {vdd} 16.77400n {vdd}
+ 16.82400n 0 17.27600n 0 17.32600n {vdd} 17.77600n {vdd}
+ 17.82600n 0 18.27480n 0 18.32480n {vdd} 18.77480n {vdd}
+ 18.82480n 0 19.27520n 0 19.32520n {vdd} 19.77520n {vdd}
+ 19.82520n 0 20.37500n 0 20.42500n {vdd} 20.87500n {vdd}
+ 20.92500n 0 21.17500n 0 21.22500n {vdd} 21.67500n {vdd}
+ 21.72500n 0 22.31500n 0 22.36500n {vdd} 22.81500n {vdd}
+ 22.86500n 0 23.23500n 0 23.28500n {vdd} 23.73500n {vdd}
+ 23.78500n 0 24.28500n 0 24.33500n {vdd} 24.78500n {vdd}
+ 24.83500n 0 25.26500n 0 25.31500n {vdd} 25.76500n {vdd}
+ 25.81500n 0 26.27600n 0 26.32600n {vdd} 26.77600n {vdd}
+ 26.82600n 0 27.27400n 0 27.32400n {vdd} 27.77400n {vdd}
+ 27.82400n 0 28.27520n 0 28.32520n {vdd} 28.77520n {vdd}
+ 28.82520n 0 29.27480n 0 29.32480n {vdd} 29.77480n {vdd}
+ 29.82480n 0 30.17500n 0 30.22500n {vdd} 30.67500n {vdd}
+ 30.72500n 0 31.37500n 0 31.42500n {vdd} 31.87500n {vdd}
+ 31.92500n 0 32.23500n 0 32.28500n {vdd} 32.73500n {vdd}
+ 32.78500n 0 33.31500n 0 33.36500n {vdd} 33.81500n {vdd}
+ 33.86500n 0 34.26500n 0 34.31500n {vdd} 34.76500n {vdd}
+ 34.81500n 0 35.28500n 0 35.33500n {vdd} 35.78500n {vdd}
+ 35.83500n 0 36.27400n 0 36.32400n {vdd} 36.77400n {vdd}
+ 36.82400n 0 37.27600n 0 37.32600n {vdd} 37.77600n {vdd}
+ 37.82600n 0 38.27480n 0 38.32480n {vdd} 38.77480n {vdd}
+ 38.82480n 0 39.27520n 0 39.32520n {vdd} 39.77520n {vdd}
+ 39.82520n 0 40.27400n 0 40.32400n {vdd} 40.77400n {vdd}
+ 40.82400n 0 41.27405n 0 41.32405n {vdd} 41.77405n {vdd}
+ 41.82405n 0 42.27410n 0 42.32410n {vdd} 42.77410n {vdd}
+ 42.82410n 0 43.27415n 0 43.32415n {vdd} 43.77415n {vdd}
+ 43.82415n 0 44.27420n 0 44.32420n {vdd} 44.77420n {vdd}
+ 44.82420n 0 45.27425n 0 45.32425n {vdd} 45.77425n {vdd}
+ 45.82425n 0 46.27430n 0 46.32430n {vdd} 46.77430n {vdd}
+ 46.82430n 0 47.27435n 0 47.32435n {vdd} 47.77435n {vdd}
+ 47.82435n 0 48.27440n 0 48.32440n {vdd} 48.77440n {vdd}
+ 48.82440n 0 49.27445n 0 49.32445n {vdd} 49.77445n {vdd}
+ 49.82445n 0 50.27450n 0 50.32450n {vdd} 50.77450n {vdd}
+ 50.82450n 0 51.27455n 0 51.32455n {vdd} 51.77455n {vdd}
+ 51.82455n 0 52.27460n 0 52.32460n {vdd} 52.77460n {vdd}
+ 52.82460n 0 53.27465n 0 53.32465n {vdd} 53.77465n {vdd}
+ 53.82465n 0 54.27470n 0 54.32470n {vdd} 54.77470n {vdd}
+ 54.82470n 0 55.27475n 0 55.32475n {vdd} 55.77475n {vdd}
+ 55.82475n 0 56.27480n 0 56.32480n {vdd} 56.77480n {vdd}
+ 56.82480n 0 57.27485n 0 57.32485n {vdd} 57.77485n {vdd}
+ 57.82485n 0 58.27490n 0 58.32490n {vdd} 58.77490n {vdd}
+ 58.82490n 0 59.27495n 0 59.32495n {vdd} 59.77495n {vdd}
+ 59.82495n 0 60.27500n 0 60.32500n {vdd} 60.77500n {vdd}
+ 60.82500n 0 61.27505n 0 61.32505n {vdd} 61.77505n {vdd}
+ 61.82505n 0 62.27510n 0 62.32510n {vdd} 62.77510n {vdd}
+ 62.82510n 0 63.27515n 0 63.32515n {vdd} 63.77515n {vdd}
+ 63.82515n 0 64.27520n 0 64.32520n {vdd} 64.77520n {vdd}
+ 64.82520n 0 65.27525n 0 65.32525n {vdd} 65.77525n {vdd}
+ 65.82525n 0 66.27530n 0 66.32530n {vdd} 66.77530n {vdd}
+ 66.82530n 0 67.27535n 0 67.32535n {vdd} 67.77535n {vdd}
+ 67.82535n 0 68.27540n 0 68.32540n {vdd} 68.77540n {vdd}
+ 68.82540n 0 69.27545n 0 69.32545n {vdd} 69.77545n {vdd}
+ 69.82545n 0 70.27550n 0 70.32550n {vdd} 70.77550n {vdd}
+ 70.82550n 0 71.27555n 0 71.32555n {vdd} 71.77555n {vdd}
+ 71.82555n 0 72.27560n 0 72.32560n {vdd} 72.77560n {vdd}
+ 72.82560n 0 73.27565n 0 73.32565n {vdd} 73.77565n {vdd}
+ 73.82565n 0 74.27570n 0 74.32570n {vdd} 74.77570n {vdd}
+ 74.82570n 0 75.27575n 0 75.32575n {vdd} 75.77575n {vdd}
+ 75.82575n 0 76.27580n 0 76.32580n {vdd} 76.77580n {vdd}
+ 76.82580n 0 77.27585n 0 77.32585n {vdd} 77.77585n {vdd}
+ 77.82585n 0 78.27590n 0 78.32590n {vdd} 78.77590n {vdd}
+ 78.82590n 0 79.27595n 0 79.32595n {vdd} 79.77595n {vdd}
+ 79.82595n 0 80.27600n 0 80.32600n {vdd} 80.77600n {vdd}
+ 80.82600n 0 81.27400n 0 81.32400n {vdd} 81.77400n {vdd}
+ 81.82400n 0 82.27405n 0 82.32405n {vdd} 82.77405n {vdd}
+ 82.82405n 0 83.27410n 0 83.32410n {vdd} 83.77410n {vdd}
+ 83.82410n 0 84.27415n 0 84.32415n {vdd} 84.77415n {vdd}
+ 84.82415n 0 85.27420n 0 85.32420n {vdd} 85.77420n {vdd}
+ 85.82420n 0 86.27425n 0 86.32425n {vdd} 86.77425n {vdd}
+ 86.82425n 0 87.27430n 0 87.32430n {vdd} 87.77430n {vdd}
+ 87.82430n 0 88.27435n 0 88.32435n {vdd} 88.77435n {vdd}
+ 88.82435n 0 89.27440n 0 89.32440n {vdd} 89.77440n {vdd}
+ 89.82440n 0 90.27445n 0 90.32445n {vdd} 90.77445n {vdd}
+ 90.82445n 0 91.27450n 0 91.32450n {vdd} 91.77450n {vdd}
+ 91.82450n 0 92.27455n 0 92.32455n {vdd} 92.77455n {vdd}
+ 92.82455n 0 93.27460n 0 93.32460n {vdd} 93.77460n {vdd}
+ 93.82460n 0 94.27465n 0 94.32465n {vdd} 94.77465n {vdd}
+ 94.82465n 0 95.27470n 0 95.32470n {vdd} 95.77470n {vdd}
+ 95.82470n 0 96.27475n 0 96.32475n {vdd} 96.77475n {vdd}
+ 96.82475n 0 97.27480n 0 97.32480n {vdd} 97.77480n {vdd}
+ 97.82480n 0 98.27485n 0 98.32485n {vdd} 98.77485n {vdd}
+ 98.82485n 0 99.27490n 0 99.32490n {vdd} 99.77490n {vdd}
+ 99.82490n 0 100.27495n 0 100.32495n {vdd} 100.77495n {vdd}
+ 100.82495n 0 101.27500n 0 101.32500n {vdd} 101.77500n {vdd}
+ 101.82500n 0 102.27505n 0 102.32505n {vdd} 102.77505n {vdd}
+ 102.82505n 0 103.27510n 0 103.32510n {vdd} 103.77510n {vdd}
+ 103.82510n 0 104.27515n 0 104.32515n {vdd} 104.77515n {vdd}
+ 104.82515n 0 105.27520n 0 105.32520n {vdd} 105.77520n {vdd}
+ 105.82520n 0 106.27525n 0 106.32525n {vdd} 106.77525n {vdd}
+ 106.82525n 0 107.27530n 0 107.32530n {vdd} 107.77530n {vdd}
+ 107.82530n 0 108.27535n 0 108.32535n {vdd} 108.77535n {vdd}
+ 108.82535n 0 109.27540n 0 109.32540n {vdd} 109.77540n {vdd}
+ 109.82540n 0 110.27545n 0 110.32545n {vdd} 110.77545n {vdd}
+ 110.82545n 0 111.27550n 0 111.32550n {vdd} 111.77550n {vdd}
+ 111.82550n 0 112.27555n 0 112.32555n {vdd} 112.77555n {vdd}
+ 112.82555n 0 113.27560n 0 113.32560n {vdd} 113.77560n {vdd}
+ 113.82560n 0 114.27565n 0 114.32565n {vdd} 114.77565n {vdd}
+ 114.82565n 0 115.27570n 0 115.32570n {vdd} 115.77570n {vdd}
+ 115.82570n 0 116.27575n 0 116.32575n {vdd} 116.77575n {vdd}
+ 116.82575n 0 117.27580n 0 117.32580n {vdd} 117.77580n {vdd}
+ 117.82580n 0 118.27585n 0 118.32585n {vdd} 118.77585n {vdd}
+ 118.82585n 0 119.27590n 0 119.32590n {vdd} 119.77590n {vdd}
+ 119.82590n 0 120.27595n 0 120.32595n {vdd} 120.77595n {vdd}
+ 120.82595n 0 121.27600n 0 121.32600n {vdd} 121.77600n {vdd}
+ 121.82600n 0)
rb b_source b_drive 50
xb1 b_mid b_drive vdd 0 sg13g2_inv_2
xb2 b b_mid vdd 0 sg13g2_inv_2

* change swap while both clocks are low
vswap_source swap_source 0 pwl(0 0 20.02500n 0 20.07500n {vdd} 40.02500n {vdd} 40.07500n 0 81.02500n 0 81.07500n {vdd})
rswap swap_source swap_drive 50
xswap1 swap_b swap_drive vdd 0 sg13g2_inv_2
xswap2 swap swap_b vdd 0 sg13g2_inv_2

* load early with the controller's first synchroniser flip-flop
xdut a b swap swap_b early vdd 0 arbiter
vsample_source sample_source 0 pulse(0 {vdd} 0.7750n 0.05n 0.05n 0.4500n 1.0n)
rsample sample_source sample_drive 50
xsample1 sample_b sample_drive vdd 0 sg13g2_inv_2
xsample2 sample sample_b vdd 0 sg13g2_inv_2
xsync synced sample early vdd vdd 0 sg13g2_dfrbpq_1

* Output is interpolated onto the 1 ps grid, so a read is an index into v(early).
.options method=gear reltol=1e-4 interp
.control
save v(early) v(vdd)
tran 1p 122.50n 0 1p

* list the compares: skew in ps, swap, group (0 counted, 1 straight sweep, 2 swapped sweep)
compose skew_ps values 100 (-100) 40 (-40) 10 (-10) 1 (-1) 0.2 (-0.2) (-100) 100 (-40) 40 (-10) 10 (-1) 1 (-0.2) 0.2 100 (-100) 40 (-40) 10 (-10) 1 (-1) 0.2 (-0.2) (-100) 100 (-40) 40 (-10) 10 (-1) 1 (-0.2) 0.2 (-1) (-0.95) (-0.9) (-0.85) (-0.8) (-0.75) (-0.7) (-0.65) (-0.6) (-0.55) (-0.5) (-0.45) (-0.4) (-0.35) (-0.3) (-0.25) (-0.2) (-0.15) (-0.1) (-0.05) 0 0.05 0.1 0.15 0.2 0.25 0.3 0.35 0.4 0.45 0.5 0.55 0.6 0.65 0.7 0.75 0.8 0.85 0.9 0.95 1 (-1) (-0.95) (-0.9) (-0.85) (-0.8) (-0.75) (-0.7) (-0.65) (-0.6) (-0.55) (-0.5) (-0.45) (-0.4) (-0.35) (-0.3) (-0.25) (-0.2) (-0.15) (-0.1) (-0.05) 0 0.05 0.1 0.15 0.2 0.25 0.3 0.35 0.4 0.45 0.5 0.55 0.6 0.65 0.7 0.75 0.8 0.85 0.9 0.95 1
compose swapped values 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1
compose group values 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2

* read early five times from 0.58 ns after the later edge to the next edge
* With swap high, early is high when b leads, so the swapped sweep counts high reads.
let supply = v(vdd)[0]
let high = 0.8*supply
let low = 0.2*supply
let middle = 0.5*supply
let errors = 0
let fine_low = 0
let swapped_high = 0
let step = time[1]-time[0]
let reads = 5
let k = 0
while k < length(skew_ps)
  let skew_now = skew_ps[k]
  let swap_now = swapped[k]
  let expect_high = (skew_now gt 0) ne swap_now
  let start = 0.3n+k*1.0n+0.58n+(skew_now gt 0)*skew_now*1p
  let finish = 0.3n+(k+1)*1.0n
  let r = 0
  while r < reads
    let index = floor((start+r*(finish-start)/(reads-1))/step+0.5)
    let level = v(early)[index]
    if group[k] eq 0
      if expect_high
        if level lt high
          let errors = errors+1
          echo "wrong read: compare $&k skew $&skew_now ps swap $&swap_now early $&level V"
        end
      else
        if level gt low
          let errors = errors+1
          echo "wrong read: compare $&k skew $&skew_now ps swap $&swap_now early $&level V"
        end
      end
    end
    if group[k] eq 1
      if level lt middle
        let fine_low = fine_low+1
      end
    end
    if group[k] eq 2
      if level gt middle
        let swapped_high = swapped_high+1
      end
    end
    let r = r+1
  end
  let k = k+1
end

* place each flip midway between the compares on either side of it
let offset_ps = -1.0-0.025+0.05*fine_low/reads
echo "errors = $&errors"
echo "offset_ps = $&offset_ps"
let offset_swapped_ps = -1.0-0.025+0.05*swapped_high/reads
echo "offset_swapped_ps = $&offset_swapped_ps"
.endc
.end
