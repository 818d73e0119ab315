chronosettle conversion: whole stage at one corner, static conversions and a 1 MHz tone segment
.include $ROOT/spice/stage.sp
.include $ROOT/benches/next_stage.sp

* stimulus period=200n vcm=0.85
* stimulus vin = 0.0 0.4
* stimulus vin = -0.75 -0.65 -0.55 -0.45 -0.35 -0.25 -0.15 -0.05
* stimulus vin = 0.05 0.15 0.25 0.35 0.45 0.55 0.65 0.75
* stimulus tone = 0.713 1e6 5

.include $ROOT/benches/supply.inc
.include $ROOT/benches/sources.inc

.include $ROOT/benches/phases.inc

* reset asserted through the first 50 ns, then released, through 200 Ohm like the clocks
vrst rstsrc 0 pwl(0 0 50n 0 50.2n {vdd})
rrst rstsrc rst_n 200

* begin generated stimulus (benches/stimulus.py)
vsrcp srcp 0 pwl(0.000n 0.85 150.000n 0.85 152.000n 1.05 350.000n 1.05 352.000n 0.475 550.000n 0.475 552.000n 0.525 750.000n 0.525
+ 752.000n 0.575 950.000n 0.575 952.000n 0.625 1150.000n 0.625 1152.000n 0.675 1350.000n 0.675 1352.000n 0.725 1550.000n 0.725
+ 1552.000n 0.775 1750.000n 0.775 1752.000n 0.825 1950.000n 0.825 1952.000n 0.875 2150.000n 0.875 2152.000n 0.925 2350.000n 0.925
+ 2352.000n 0.975 2550.000n 0.975 2552.000n 1.025 2750.000n 1.025 2752.000n 1.075 2950.000n 1.075 2952.000n 1.125 3150.000n 1.125
+ 3152.000n 1.175 3350.000n 1.175 3352.000n 1.225 3550.000n 1.225 3552.000n 0.57389 3553.000n 0.575312 3554.000n 0.576745 3555.000n 0.578189
+ 3556.000n 0.579644 3557.000n 0.581109 3558.000n 0.582585 3559.000n 0.584072 3560.000n 0.585569 3561.000n 0.587077 3562.000n 0.588594 3563.000n 0.590123
+ 3564.000n 0.591661 3565.000n 0.59321 3566.000n 0.594769 3567.000n 0.596338 3568.000n 0.597916 3569.000n 0.599505 3570.000n 0.601104 3571.000n 0.602713
+ 3572.000n 0.604331 3573.000n 0.605959 3574.000n 0.607597 3575.000n 0.609244 3576.000n 0.610901 3577.000n 0.612567 3578.000n 0.614242 3579.000n 0.615927
+ 3580.000n 0.617621 3581.000n 0.619325 3582.000n 0.621037 3583.000n 0.622758 3584.000n 0.624489 3585.000n 0.626228 3586.000n 0.627976 3587.000n 0.629733
+ 3588.000n 0.631499 3589.000n 0.633273 3590.000n 0.635056 3591.000n 0.636847 3592.000n 0.638647 3593.000n 0.640455 3594.000n 0.642271 3595.000n 0.644095
+ 3596.000n 0.645928 3597.000n 0.647769 3598.000n 0.649617 3599.000n 0.651474 3600.000n 0.653338 3601.000n 0.65521 3602.000n 0.65709 3603.000n 0.658978
+ 3604.000n 0.660873 3605.000n 0.662775 3606.000n 0.664685 3607.000n 0.666602 3608.000n 0.668527 3609.000n 0.670458 3610.000n 0.672397 3611.000n 0.674343
+ 3612.000n 0.676295 3613.000n 0.678255 3614.000n 0.680221 3615.000n 0.682194 3616.000n 0.684174 3617.000n 0.68616 3618.000n 0.688152 3619.000n 0.690151
+ 3620.000n 0.692157 3621.000n 0.694168 3622.000n 0.696186 3623.000n 0.69821 3624.000n 0.700239 3625.000n 0.702275 3626.000n 0.704317 3627.000n 0.706364
+ 3628.000n 0.708417 3629.000n 0.710475 3630.000n 0.712539 3631.000n 0.714609 3632.000n 0.716684 3633.000n 0.718764 3634.000n 0.720849 3635.000n 0.722939
+ 3636.000n 0.725035 3637.000n 0.727135 3638.000n 0.72924 3639.000n 0.73135 3640.000n 0.733464 3641.000n 0.735584 3642.000n 0.737707 3643.000n 0.739835
+ 3644.000n 0.741968 3645.000n 0.744105 3646.000n 0.746246 3647.000n 0.748391 3648.000n 0.75054 3649.000n 0.752693 3650.000n 0.754849 3651.000n 0.75701
+ 3652.000n 0.759174 3653.000n 0.761342 3654.000n 0.763513 3655.000n 0.765688 3656.000n 0.767866 3657.000n 0.770047 3658.000n 0.772232 3659.000n 0.774419
+ 3660.000n 0.77661 3661.000n 0.778803 3662.000n 0.781 3663.000n 0.783199 3664.000n 0.7854 3665.000n 0.787604 3666.000n 0.789811 3667.000n 0.79202
+ 3668.000n 0.794231 3669.000n 0.796445 3670.000n 0.79866 3671.000n 0.800878 3672.000n 0.803097 3673.000n 0.805319 3674.000n 0.807542 3675.000n 0.809767
+ 3676.000n 0.811993 3677.000n 0.814221 3678.000n 0.81645 3679.000n 0.818681 3680.000n 0.820913 3681.000n 0.823146 3682.000n 0.82538 3683.000n 0.827615
+ 3684.000n 0.829851 3685.000n 0.832088 3686.000n 0.834325 3687.000n 0.836563 3688.000n 0.838802 3689.000n 0.841041 3690.000n 0.843281 3691.000n 0.84552
+ 3692.000n 0.84776 3693.000n 0.85 3694.000n 0.85224 3695.000n 0.85448 3696.000n 0.856719 3697.000n 0.858959 3698.000n 0.861198 3699.000n 0.863437
+ 3700.000n 0.865675 3701.000n 0.867912 3702.000n 0.870149 3703.000n 0.872385 3704.000n 0.87462 3705.000n 0.876854 3706.000n 0.879087 3707.000n 0.881319
+ 3708.000n 0.88355 3709.000n 0.885779 3710.000n 0.888007 3711.000n 0.890233 3712.000n 0.892458 3713.000n 0.894681 3714.000n 0.896903 3715.000n 0.899122
+ 3716.000n 0.90134 3717.000n 0.903555 3718.000n 0.905769 3719.000n 0.90798 3720.000n 0.910189 3721.000n 0.912396 3722.000n 0.9146 3723.000n 0.916801
+ 3724.000n 0.919 3725.000n 0.921197 3726.000n 0.92339 3727.000n 0.925581 3728.000n 0.927768 3729.000n 0.929953 3730.000n 0.932134 3731.000n 0.934312
+ 3732.000n 0.936487 3733.000n 0.938658 3734.000n 0.940826 3735.000n 0.94299 3736.000n 0.945151 3737.000n 0.947307 3738.000n 0.94946 3739.000n 0.951609
+ 3740.000n 0.953754 3741.000n 0.955895 3742.000n 0.958032 3743.000n 0.960165 3744.000n 0.962293 3745.000n 0.964416 3746.000n 0.966536 3747.000n 0.96865
+ 3748.000n 0.97076 3749.000n 0.972865 3750.000n 0.974965 3751.000n 0.977061 3752.000n 0.979151 3753.000n 0.981236 3754.000n 0.983316 3755.000n 0.985391
+ 3756.000n 0.987461 3757.000n 0.989525 3758.000n 0.991583 3759.000n 0.993636 3760.000n 0.995683 3761.000n 0.997725 3762.000n 0.999761 3763.000n 1.00179
+ 3764.000n 1.00381 3765.000n 1.00583 3766.000n 1.00784 3767.000n 1.00985 3768.000n 1.01185 3769.000n 1.01384 3770.000n 1.01583 3771.000n 1.01781
+ 3772.000n 1.01978 3773.000n 1.02175 3774.000n 1.0237 3775.000n 1.02566 3776.000n 1.0276 3777.000n 1.02954 3778.000n 1.03147 3779.000n 1.0334
+ 3780.000n 1.03531 3781.000n 1.03722 3782.000n 1.03913 3783.000n 1.04102 3784.000n 1.04291 3785.000n 1.04479 3786.000n 1.04666 3787.000n 1.04853
+ 3788.000n 1.05038 3789.000n 1.05223 3790.000n 1.05407 3791.000n 1.0559 3792.000n 1.05773 3793.000n 1.05955 3794.000n 1.06135 3795.000n 1.06315
+ 3796.000n 1.06494 3797.000n 1.06673 3798.000n 1.0685 3799.000n 1.07027 3800.000n 1.07202 3801.000n 1.07377 3802.000n 1.07551 3803.000n 1.07724
+ 3804.000n 1.07896 3805.000n 1.08068 3806.000n 1.08238 3807.000n 1.08407 3808.000n 1.08576 3809.000n 1.08743 3810.000n 1.0891 3811.000n 1.09076
+ 3812.000n 1.0924 3813.000n 1.09404 3814.000n 1.09567 3815.000n 1.09729 3816.000n 1.0989 3817.000n 1.10049 3818.000n 1.10208 3819.000n 1.10366
+ 3820.000n 1.10523 3821.000n 1.10679 3822.000n 1.10834 3823.000n 1.10988 3824.000n 1.11141 3825.000n 1.11292 3826.000n 1.11443 3827.000n 1.11593
+ 3828.000n 1.11741 3829.000n 1.11889 3830.000n 1.12036 3831.000n 1.12181 3832.000n 1.12325 3833.000n 1.12469 3834.000n 1.12611 3835.000n 1.12752
+ 3836.000n 1.12892 3837.000n 1.13031 3838.000n 1.13169 3839.000n 1.13306 3840.000n 1.13441 3841.000n 1.13576 3842.000n 1.13709 3843.000n 1.13841
+ 3844.000n 1.13973 3845.000n 1.14102 3846.000n 1.14231 3847.000n 1.14359 3848.000n 1.14485 3849.000n 1.14611 3850.000n 1.14735 3851.000n 1.14858
+ 3852.000n 1.1498 3853.000n 1.151 3854.000n 1.1522 3855.000n 1.15338 3856.000n 1.15455 3857.000n 1.15571 3858.000n 1.15685 3859.000n 1.15799
+ 3860.000n 1.15911 3861.000n 1.16022 3862.000n 1.16132 3863.000n 1.1624 3864.000n 1.16348 3865.000n 1.16454 3866.000n 1.16558 3867.000n 1.16662
+ 3868.000n 1.16764 3869.000n 1.16865 3870.000n 1.16965 3871.000n 1.17064 3872.000n 1.17161 3873.000n 1.17257 3874.000n 1.17352 3875.000n 1.17445
+ 3876.000n 1.17537 3877.000n 1.17628 3878.000n 1.17718 3879.000n 1.17806 3880.000n 1.17893 3881.000n 1.17979 3882.000n 1.18063 3883.000n 1.18147
+ 3884.000n 1.18228 3885.000n 1.18309 3886.000n 1.18388 3887.000n 1.18466 3888.000n 1.18542 3889.000n 1.18618 3890.000n 1.18691 3891.000n 1.18764
+ 3892.000n 1.18835 3893.000n 1.18905 3894.000n 1.18974 3895.000n 1.19041 3896.000n 1.19107 3897.000n 1.19171 3898.000n 1.19234 3899.000n 1.19296
+ 3900.000n 1.19357 3901.000n 1.19416 3902.000n 1.19474 3903.000n 1.1953 3904.000n 1.19585 3905.000n 1.19639 3906.000n 1.19691 3907.000n 1.19742
+ 3908.000n 1.19791 3909.000n 1.1984 3910.000n 1.19886 3911.000n 1.19932 3912.000n 1.19976 3913.000n 1.20019 3914.000n 1.2006 3915.000n 1.201
+ 3916.000n 1.20138 3917.000n 1.20175 3918.000n 1.20211 3919.000n 1.20245 3920.000n 1.20278 3921.000n 1.2031 3922.000n 1.2034 3923.000n 1.20369
+ 3924.000n 1.20396 3925.000n 1.20422 3926.000n 1.20447 3927.000n 1.2047 3928.000n 1.20492 3929.000n 1.20512 3930.000n 1.20531 3931.000n 1.20549
+ 3932.000n 1.20565 3933.000n 1.2058 3934.000n 1.20593 3935.000n 1.20605 3936.000n 1.20616 3937.000n 1.20625 3938.000n 1.20632 3939.000n 1.20639
+ 3940.000n 1.20644 3941.000n 1.20647 3942.000n 1.20649 3943.000n 1.2065 3944.000n 1.20649 3945.000n 1.20647 3946.000n 1.20644 3947.000n 1.20639
+ 3948.000n 1.20632 3949.000n 1.20625 3950.000n 1.20616 3951.000n 1.20605 3952.000n 1.20593 3953.000n 1.2058 3954.000n 1.20565 3955.000n 1.20549
+ 3956.000n 1.20531 3957.000n 1.20512 3958.000n 1.20492 3959.000n 1.2047 3960.000n 1.20447 3961.000n 1.20422 3962.000n 1.20396 3963.000n 1.20369
+ 3964.000n 1.2034 3965.000n 1.2031 3966.000n 1.20278 3967.000n 1.20245 3968.000n 1.20211 3969.000n 1.20175 3970.000n 1.20138 3971.000n 1.201
+ 3972.000n 1.2006 3973.000n 1.20019 3974.000n 1.19976 3975.000n 1.19932 3976.000n 1.19886 3977.000n 1.1984 3978.000n 1.19791 3979.000n 1.19742
+ 3980.000n 1.19691 3981.000n 1.19639 3982.000n 1.19585 3983.000n 1.1953 3984.000n 1.19474 3985.000n 1.19416 3986.000n 1.19357 3987.000n 1.19296
+ 3988.000n 1.19234 3989.000n 1.19171 3990.000n 1.19107 3991.000n 1.19041 3992.000n 1.18974 3993.000n 1.18905 3994.000n 1.18835 3995.000n 1.18764
+ 3996.000n 1.18691 3997.000n 1.18618 3998.000n 1.18542 3999.000n 1.18466 4000.000n 1.18388 4001.000n 1.18309 4002.000n 1.18228 4003.000n 1.18147
+ 4004.000n 1.18063 4005.000n 1.17979 4006.000n 1.17893 4007.000n 1.17806 4008.000n 1.17718 4009.000n 1.17628 4010.000n 1.17537 4011.000n 1.17445
+ 4012.000n 1.17352 4013.000n 1.17257 4014.000n 1.17161 4015.000n 1.17064 4016.000n 1.16965 4017.000n 1.16865 4018.000n 1.16764 4019.000n 1.16662
+ 4020.000n 1.16558 4021.000n 1.16454 4022.000n 1.16348 4023.000n 1.1624 4024.000n 1.16132 4025.000n 1.16022 4026.000n 1.15911 4027.000n 1.15799
+ 4028.000n 1.15685 4029.000n 1.15571 4030.000n 1.15455 4031.000n 1.15338 4032.000n 1.1522 4033.000n 1.151 4034.000n 1.1498 4035.000n 1.14858
+ 4036.000n 1.14735 4037.000n 1.14611 4038.000n 1.14485 4039.000n 1.14359 4040.000n 1.14231 4041.000n 1.14102 4042.000n 1.13973 4043.000n 1.13841
+ 4044.000n 1.13709 4045.000n 1.13576 4046.000n 1.13441 4047.000n 1.13306 4048.000n 1.13169 4049.000n 1.13031 4050.000n 1.12892 4051.000n 1.12752
+ 4052.000n 1.12611 4053.000n 1.12469 4054.000n 1.12325 4055.000n 1.12181 4056.000n 1.12036 4057.000n 1.11889 4058.000n 1.11741 4059.000n 1.11593
+ 4060.000n 1.11443 4061.000n 1.11292 4062.000n 1.11141 4063.000n 1.10988 4064.000n 1.10834 4065.000n 1.10679 4066.000n 1.10523 4067.000n 1.10366
+ 4068.000n 1.10208 4069.000n 1.10049 4070.000n 1.0989 4071.000n 1.09729 4072.000n 1.09567 4073.000n 1.09404 4074.000n 1.0924 4075.000n 1.09076
+ 4076.000n 1.0891 4077.000n 1.08743 4078.000n 1.08576 4079.000n 1.08407 4080.000n 1.08238 4081.000n 1.08068 4082.000n 1.07896 4083.000n 1.07724
+ 4084.000n 1.07551 4085.000n 1.07377 4086.000n 1.07202 4087.000n 1.07027 4088.000n 1.0685 4089.000n 1.06673 4090.000n 1.06494 4091.000n 1.06315
+ 4092.000n 1.06135 4093.000n 1.05955 4094.000n 1.05773 4095.000n 1.0559 4096.000n 1.05407 4097.000n 1.05223 4098.000n 1.05038 4099.000n 1.04853
+ 4100.000n 1.04666 4101.000n 1.04479 4102.000n 1.04291 4103.000n 1.04102 4104.000n 1.03913 4105.000n 1.03722 4106.000n 1.03531 4107.000n 1.0334
+ 4108.000n 1.03147 4109.000n 1.02954 4110.000n 1.0276 4111.000n 1.02566 4112.000n 1.0237 4113.000n 1.02175 4114.000n 1.01978 4115.000n 1.01781
+ 4116.000n 1.01583 4117.000n 1.01384 4118.000n 1.01185 4119.000n 1.00985 4120.000n 1.00784 4121.000n 1.00583 4122.000n 1.00381 4123.000n 1.00179
+ 4124.000n 0.999761 4125.000n 0.997725 4126.000n 0.995683 4127.000n 0.993636 4128.000n 0.991583 4129.000n 0.989525 4130.000n 0.987461 4131.000n 0.985391
+ 4132.000n 0.983316 4133.000n 0.981236 4134.000n 0.979151 4135.000n 0.977061 4136.000n 0.974965 4137.000n 0.972865 4138.000n 0.97076 4139.000n 0.96865
+ 4140.000n 0.966536 4141.000n 0.964416 4142.000n 0.962293 4143.000n 0.960165 4144.000n 0.958032 4145.000n 0.955895 4146.000n 0.953754 4147.000n 0.951609
+ 4148.000n 0.94946 4149.000n 0.947307 4150.000n 0.945151 4151.000n 0.94299 4152.000n 0.940826 4153.000n 0.938658 4154.000n 0.936487 4155.000n 0.934312
+ 4156.000n 0.932134 4157.000n 0.929953 4158.000n 0.927768 4159.000n 0.925581 4160.000n 0.92339 4161.000n 0.921197 4162.000n 0.919 4163.000n 0.916801
+ 4164.000n 0.9146 4165.000n 0.912396 4166.000n 0.910189 4167.000n 0.90798 4168.000n 0.905769 4169.000n 0.903555 4170.000n 0.90134 4171.000n 0.899122
+ 4172.000n 0.896903 4173.000n 0.894681 4174.000n 0.892458 4175.000n 0.890233 4176.000n 0.888007 4177.000n 0.885779 4178.000n 0.88355 4179.000n 0.881319
+ 4180.000n 0.879087 4181.000n 0.876854 4182.000n 0.87462 4183.000n 0.872385 4184.000n 0.870149 4185.000n 0.867912 4186.000n 0.865675 4187.000n 0.863437
+ 4188.000n 0.861198 4189.000n 0.858959 4190.000n 0.856719 4191.000n 0.85448 4192.000n 0.85224 4193.000n 0.85 4194.000n 0.84776 4195.000n 0.84552
+ 4196.000n 0.843281 4197.000n 0.841041 4198.000n 0.838802 4199.000n 0.836563 4200.000n 0.834325 4201.000n 0.832088 4202.000n 0.829851 4203.000n 0.827615
+ 4204.000n 0.82538 4205.000n 0.823146 4206.000n 0.820913 4207.000n 0.818681 4208.000n 0.81645 4209.000n 0.814221 4210.000n 0.811993 4211.000n 0.809767
+ 4212.000n 0.807542 4213.000n 0.805319 4214.000n 0.803097 4215.000n 0.800878 4216.000n 0.79866 4217.000n 0.796445 4218.000n 0.794231 4219.000n 0.79202
+ 4220.000n 0.789811 4221.000n 0.787604 4222.000n 0.7854 4223.000n 0.783199 4224.000n 0.781 4225.000n 0.778803 4226.000n 0.77661 4227.000n 0.774419
+ 4228.000n 0.772232 4229.000n 0.770047 4230.000n 0.767866 4231.000n 0.765688 4232.000n 0.763513 4233.000n 0.761342 4234.000n 0.759174 4235.000n 0.75701
+ 4236.000n 0.754849 4237.000n 0.752693 4238.000n 0.75054 4239.000n 0.748391 4240.000n 0.746246 4241.000n 0.744105 4242.000n 0.741968 4243.000n 0.739835
+ 4244.000n 0.737707 4245.000n 0.735584 4246.000n 0.733464 4247.000n 0.73135 4248.000n 0.72924 4249.000n 0.727135 4250.000n 0.725035 4251.000n 0.722939
+ 4252.000n 0.720849 4253.000n 0.718764 4254.000n 0.716684 4255.000n 0.714609 4256.000n 0.712539 4257.000n 0.710475 4258.000n 0.708417 4259.000n 0.706364
+ 4260.000n 0.704317 4261.000n 0.702275 4262.000n 0.700239 4263.000n 0.69821 4264.000n 0.696186 4265.000n 0.694168 4266.000n 0.692157 4267.000n 0.690151
+ 4268.000n 0.688152 4269.000n 0.68616 4270.000n 0.684174 4271.000n 0.682194 4272.000n 0.680221 4273.000n 0.678255 4274.000n 0.676295 4275.000n 0.674343
+ 4276.000n 0.672397 4277.000n 0.670458 4278.000n 0.668527 4279.000n 0.666602 4280.000n 0.664685 4281.000n 0.662775 4282.000n 0.660873 4283.000n 0.658978
+ 4284.000n 0.65709 4285.000n 0.65521 4286.000n 0.653338 4287.000n 0.651474 4288.000n 0.649617 4289.000n 0.647769 4290.000n 0.645928 4291.000n 0.644095
+ 4292.000n 0.642271 4293.000n 0.640455 4294.000n 0.638647 4295.000n 0.636847 4296.000n 0.635056 4297.000n 0.633273 4298.000n 0.631499 4299.000n 0.629733
+ 4300.000n 0.627976 4301.000n 0.626228 4302.000n 0.624489 4303.000n 0.622758 4304.000n 0.621037 4305.000n 0.619325 4306.000n 0.617621 4307.000n 0.615927
+ 4308.000n 0.614242 4309.000n 0.612567 4310.000n 0.610901 4311.000n 0.609244 4312.000n 0.607597 4313.000n 0.605959 4314.000n 0.604331 4315.000n 0.602713
+ 4316.000n 0.601104 4317.000n 0.599505 4318.000n 0.597916 4319.000n 0.596338 4320.000n 0.594769 4321.000n 0.59321 4322.000n 0.591661 4323.000n 0.590123
+ 4324.000n 0.588594 4325.000n 0.587077 4326.000n 0.585569 4327.000n 0.584072 4328.000n 0.582585 4329.000n 0.581109 4330.000n 0.579644 4331.000n 0.578189
+ 4332.000n 0.576745 4333.000n 0.575312 4334.000n 0.57389 4335.000n 0.572478 4336.000n 0.571078 4337.000n 0.569688 4338.000n 0.56831 4339.000n 0.566942
+ 4340.000n 0.565586 4341.000n 0.564241 4342.000n 0.562908 4343.000n 0.561585 4344.000n 0.560275 4345.000n 0.558975 4346.000n 0.557687 4347.000n 0.556411
+ 4348.000n 0.555146 4349.000n 0.553893 4350.000n 0.552651 4351.000n 0.551421 4352.000n 0.550203 4353.000n 0.548997 4354.000n 0.547803 4355.000n 0.54662
+ 4356.000n 0.54545 4357.000n 0.544292 4358.000n 0.543145 4359.000n 0.542011 4360.000n 0.540889 4361.000n 0.539779 4362.000n 0.538682 4363.000n 0.537597
+ 4364.000n 0.536524 4365.000n 0.535463 4366.000n 0.534415 4367.000n 0.533379 4368.000n 0.532356 4369.000n 0.531346 4370.000n 0.530347 4371.000n 0.529362
+ 4372.000n 0.528389 4373.000n 0.527429 4374.000n 0.526482 4375.000n 0.525547 4376.000n 0.524625 4377.000n 0.523717 4378.000n 0.52282 4379.000n 0.521937
+ 4380.000n 0.521067 4381.000n 0.52021 4382.000n 0.519366 4383.000n 0.518535 4384.000n 0.517717 4385.000n 0.516912 4386.000n 0.51612 4387.000n 0.515341
+ 4388.000n 0.514576 4389.000n 0.513824 4390.000n 0.513085 4391.000n 0.512359 4392.000n 0.511647 4393.000n 0.510948 4394.000n 0.510263 4395.000n 0.509591
+ 4396.000n 0.508932 4397.000n 0.508287 4398.000n 0.507655 4399.000n 0.507037 4400.000n 0.506433 4401.000n 0.505841 4402.000n 0.505264 4403.000n 0.5047
+ 4404.000n 0.50415 4405.000n 0.503613 4406.000n 0.50309 4407.000n 0.502581 4408.000n 0.502086 4409.000n 0.501604 4410.000n 0.501136 4411.000n 0.500682
+ 4412.000n 0.500241 4413.000n 0.499815 4414.000n 0.499402 4415.000n 0.499003 4416.000n 0.498618 4417.000n 0.498246 4418.000n 0.497889 4419.000n 0.497546
+ 4420.000n 0.497216 4421.000n 0.496901 4422.000n 0.496599 4423.000n 0.496311 4424.000n 0.496037 4425.000n 0.495778 4426.000n 0.495532 4427.000n 0.4953
+ 4428.000n 0.495082 4429.000n 0.494878 4430.000n 0.494689 4431.000n 0.494513 4432.000n 0.494351 4433.000n 0.494203 4434.000n 0.49407 4435.000n 0.49395
+ 4436.000n 0.493845 4437.000n 0.493753 4438.000n 0.493676 4439.000n 0.493613 4440.000n 0.493563 4441.000n 0.493528 4442.000n 0.493507 4443.000n 0.4935
+ 4444.000n 0.493507 4445.000n 0.493528 4446.000n 0.493563 4447.000n 0.493613 4448.000n 0.493676 4449.000n 0.493753 4450.000n 0.493845 4451.000n 0.49395
+ 4452.000n 0.49407 4453.000n 0.494203 4454.000n 0.494351 4455.000n 0.494513 4456.000n 0.494689 4457.000n 0.494878 4458.000n 0.495082 4459.000n 0.4953
+ 4460.000n 0.495532 4461.000n 0.495778 4462.000n 0.496037 4463.000n 0.496311 4464.000n 0.496599 4465.000n 0.496901 4466.000n 0.497216 4467.000n 0.497546
+ 4468.000n 0.497889 4469.000n 0.498246 4470.000n 0.498618 4471.000n 0.499003 4472.000n 0.499402 4473.000n 0.499815 4474.000n 0.500241 4475.000n 0.500682
+ 4476.000n 0.501136 4477.000n 0.501604 4478.000n 0.502086 4479.000n 0.502581 4480.000n 0.50309 4481.000n 0.503613 4482.000n 0.50415 4483.000n 0.5047
+ 4484.000n 0.505264 4485.000n 0.505841 4486.000n 0.506433 4487.000n 0.507037 4488.000n 0.507655 4489.000n 0.508287 4490.000n 0.508932 4491.000n 0.509591
+ 4492.000n 0.510263 4493.000n 0.510948 4494.000n 0.511647 4495.000n 0.512359 4496.000n 0.513085 4497.000n 0.513824 4498.000n 0.514576 4499.000n 0.515341
+ 4500.000n 0.51612 4501.000n 0.516912 4502.000n 0.517717 4503.000n 0.518535 4504.000n 0.519366 4505.000n 0.52021 4506.000n 0.521067 4507.000n 0.521937
+ 4508.000n 0.52282 4509.000n 0.523717 4510.000n 0.524625 4511.000n 0.525547 4512.000n 0.526482 4513.000n 0.527429 4514.000n 0.528389 4515.000n 0.529362
+ 4516.000n 0.530347 4517.000n 0.531346 4518.000n 0.532356 4519.000n 0.533379 4520.000n 0.534415 4521.000n 0.535463 4522.000n 0.536524 4523.000n 0.537597
+ 4524.000n 0.538682 4525.000n 0.539779 4526.000n 0.540889 4527.000n 0.542011 4528.000n 0.543145 4529.000n 0.544292 4530.000n 0.54545 4531.000n 0.54662
+ 4532.000n 0.547803 4533.000n 0.548997 4534.000n 0.550203 4535.000n 0.551421 4536.000n 0.552651 4537.000n 0.553893 4538.000n 0.555146 4539.000n 0.556411
+ 4540.000n 0.557687 4541.000n 0.558975 4542.000n 0.560275 4543.000n 0.561585 4544.000n 0.562908 4545.000n 0.564241 4546.000n 0.565586 4547.000n 0.566942
+ 4548.000n 0.56831 4549.000n 0.569688 4550.000n 0.571078 4551.000n 0.572478 4552.000n 0.57389 4553.000n 0.575312 4554.000n 0.576745 4555.000n 0.578189
+ 4556.000n 0.579644 4557.000n 0.581109 4558.000n 0.582585 4559.000n 0.584072 4560.000n 0.585569 4561.000n 0.587077 4562.000n 0.588594 4563.000n 0.590123
+ 4564.000n 0.591661 4565.000n 0.59321 4566.000n 0.594769 4567.000n 0.596338 4568.000n 0.597916 4569.000n 0.599505 4570.000n 0.601104 4571.000n 0.602713
+ 4572.000n 0.604331 4573.000n 0.605959 4574.000n 0.607597 4575.000n 0.609244 4576.000n 0.610901 4577.000n 0.612567 4578.000n 0.614242 4579.000n 0.615927
+ 4580.000n 0.617621 4581.000n 0.619325 4582.000n 0.621037 4583.000n 0.622758 4584.000n 0.624489 4585.000n 0.626228 4586.000n 0.627976 4587.000n 0.629733
+ 4588.000n 0.631499 4589.000n 0.633273 4590.000n 0.635056 4591.000n 0.636847 4592.000n 0.638647 4593.000n 0.640455 4594.000n 0.642271 4595.000n 0.644095
+ 4596.000n 0.645928 4597.000n 0.647769 4598.000n 0.649617 4599.000n 0.651474 4600.000n 0.653338 4601.000n 0.65521 4602.000n 0.65709)
vsrcn srcn 0 pwl(0.000n 0.85 150.000n 0.85 152.000n 0.65 350.000n 0.65 352.000n 1.225 550.000n 1.225 552.000n 1.175 750.000n 1.175
+ 752.000n 1.125 950.000n 1.125 952.000n 1.075 1150.000n 1.075 1152.000n 1.025 1350.000n 1.025 1352.000n 0.975 1550.000n 0.975
+ 1552.000n 0.925 1750.000n 0.925 1752.000n 0.875 1950.000n 0.875 1952.000n 0.825 2150.000n 0.825 2152.000n 0.775 2350.000n 0.775
+ 2352.000n 0.725 2550.000n 0.725 2552.000n 0.675 2750.000n 0.675 2752.000n 0.625 2950.000n 0.625 2952.000n 0.575 3150.000n 0.575
+ 3152.000n 0.525 3350.000n 0.525 3352.000n 0.475 3550.000n 0.475 3552.000n 1.12611 3553.000n 1.12469 3554.000n 1.12325 3555.000n 1.12181
+ 3556.000n 1.12036 3557.000n 1.11889 3558.000n 1.11741 3559.000n 1.11593 3560.000n 1.11443 3561.000n 1.11292 3562.000n 1.11141 3563.000n 1.10988
+ 3564.000n 1.10834 3565.000n 1.10679 3566.000n 1.10523 3567.000n 1.10366 3568.000n 1.10208 3569.000n 1.10049 3570.000n 1.0989 3571.000n 1.09729
+ 3572.000n 1.09567 3573.000n 1.09404 3574.000n 1.0924 3575.000n 1.09076 3576.000n 1.0891 3577.000n 1.08743 3578.000n 1.08576 3579.000n 1.08407
+ 3580.000n 1.08238 3581.000n 1.08068 3582.000n 1.07896 3583.000n 1.07724 3584.000n 1.07551 3585.000n 1.07377 3586.000n 1.07202 3587.000n 1.07027
+ 3588.000n 1.0685 3589.000n 1.06673 3590.000n 1.06494 3591.000n 1.06315 3592.000n 1.06135 3593.000n 1.05955 3594.000n 1.05773 3595.000n 1.0559
+ 3596.000n 1.05407 3597.000n 1.05223 3598.000n 1.05038 3599.000n 1.04853 3600.000n 1.04666 3601.000n 1.04479 3602.000n 1.04291 3603.000n 1.04102
+ 3604.000n 1.03913 3605.000n 1.03722 3606.000n 1.03531 3607.000n 1.0334 3608.000n 1.03147 3609.000n 1.02954 3610.000n 1.0276 3611.000n 1.02566
+ 3612.000n 1.0237 3613.000n 1.02175 3614.000n 1.01978 3615.000n 1.01781 3616.000n 1.01583 3617.000n 1.01384 3618.000n 1.01185 3619.000n 1.00985
+ 3620.000n 1.00784 3621.000n 1.00583 3622.000n 1.00381 3623.000n 1.00179 3624.000n 0.999761 3625.000n 0.997725 3626.000n 0.995683 3627.000n 0.993636
+ 3628.000n 0.991583 3629.000n 0.989525 3630.000n 0.987461 3631.000n 0.985391 3632.000n 0.983316 3633.000n 0.981236 3634.000n 0.979151 3635.000n 0.977061
+ 3636.000n 0.974965 3637.000n 0.972865 3638.000n 0.97076 3639.000n 0.96865 3640.000n 0.966536 3641.000n 0.964416 3642.000n 0.962293 3643.000n 0.960165
+ 3644.000n 0.958032 3645.000n 0.955895 3646.000n 0.953754 3647.000n 0.951609 3648.000n 0.94946 3649.000n 0.947307 3650.000n 0.945151 3651.000n 0.94299
+ 3652.000n 0.940826 3653.000n 0.938658 3654.000n 0.936487 3655.000n 0.934312 3656.000n 0.932134 3657.000n 0.929953 3658.000n 0.927768 3659.000n 0.925581
+ 3660.000n 0.92339 3661.000n 0.921197 3662.000n 0.919 3663.000n 0.916801 3664.000n 0.9146 3665.000n 0.912396 3666.000n 0.910189 3667.000n 0.90798
+ 3668.000n 0.905769 3669.000n 0.903555 3670.000n 0.90134 3671.000n 0.899122 3672.000n 0.896903 3673.000n 0.894681 3674.000n 0.892458 3675.000n 0.890233
+ 3676.000n 0.888007 3677.000n 0.885779 3678.000n 0.88355 3679.000n 0.881319 3680.000n 0.879087 3681.000n 0.876854 3682.000n 0.87462 3683.000n 0.872385
+ 3684.000n 0.870149 3685.000n 0.867912 3686.000n 0.865675 3687.000n 0.863437 3688.000n 0.861198 3689.000n 0.858959 3690.000n 0.856719 3691.000n 0.85448
+ 3692.000n 0.85224 3693.000n 0.85 3694.000n 0.84776 3695.000n 0.84552 3696.000n 0.843281 3697.000n 0.841041 3698.000n 0.838802 3699.000n 0.836563
+ 3700.000n 0.834325 3701.000n 0.832088 3702.000n 0.829851 3703.000n 0.827615 3704.000n 0.82538 3705.000n 0.823146 3706.000n 0.820913 3707.000n 0.818681
+ 3708.000n 0.81645 3709.000n 0.814221 3710.000n 0.811993 3711.000n 0.809767 3712.000n 0.807542 3713.000n 0.805319 3714.000n 0.803097 3715.000n 0.800878
+ 3716.000n 0.79866 3717.000n 0.796445 3718.000n 0.794231 3719.000n 0.79202 3720.000n 0.789811 3721.000n 0.787604 3722.000n 0.7854 3723.000n 0.783199
+ 3724.000n 0.781 3725.000n 0.778803 3726.000n 0.77661 3727.000n 0.774419 3728.000n 0.772232 3729.000n 0.770047 3730.000n 0.767866 3731.000n 0.765688
+ 3732.000n 0.763513 3733.000n 0.761342 3734.000n 0.759174 3735.000n 0.75701 3736.000n 0.754849 3737.000n 0.752693 3738.000n 0.75054 3739.000n 0.748391
+ 3740.000n 0.746246 3741.000n 0.744105 3742.000n 0.741968 3743.000n 0.739835 3744.000n 0.737707 3745.000n 0.735584 3746.000n 0.733464 3747.000n 0.73135
+ 3748.000n 0.72924 3749.000n 0.727135 3750.000n 0.725035 3751.000n 0.722939 3752.000n 0.720849 3753.000n 0.718764 3754.000n 0.716684 3755.000n 0.714609
+ 3756.000n 0.712539 3757.000n 0.710475 3758.000n 0.708417 3759.000n 0.706364 3760.000n 0.704317 3761.000n 0.702275 3762.000n 0.700239 3763.000n 0.69821
+ 3764.000n 0.696186 3765.000n 0.694168 3766.000n 0.692157 3767.000n 0.690151 3768.000n 0.688152 3769.000n 0.68616 3770.000n 0.684174 3771.000n 0.682194
+ 3772.000n 0.680221 3773.000n 0.678255 3774.000n 0.676295 3775.000n 0.674343 3776.000n 0.672397 3777.000n 0.670458 3778.000n 0.668527 3779.000n 0.666602
+ 3780.000n 0.664685 3781.000n 0.662775 3782.000n 0.660873 3783.000n 0.658978 3784.000n 0.65709 3785.000n 0.65521 3786.000n 0.653338 3787.000n 0.651474
+ 3788.000n 0.649617 3789.000n 0.647769 3790.000n 0.645928 3791.000n 0.644095 3792.000n 0.642271 3793.000n 0.640455 3794.000n 0.638647 3795.000n 0.636847
+ 3796.000n 0.635056 3797.000n 0.633273 3798.000n 0.631499 3799.000n 0.629733 3800.000n 0.627976 3801.000n 0.626228 3802.000n 0.624489 3803.000n 0.622758
+ 3804.000n 0.621037 3805.000n 0.619325 3806.000n 0.617621 3807.000n 0.615927 3808.000n 0.614242 3809.000n 0.612567 3810.000n 0.610901 3811.000n 0.609244
+ 3812.000n 0.607597 3813.000n 0.605959 3814.000n 0.604331 3815.000n 0.602713 3816.000n 0.601104 3817.000n 0.599505 3818.000n 0.597916 3819.000n 0.596338
+ 3820.000n 0.594769 3821.000n 0.59321 3822.000n 0.591661 3823.000n 0.590123 3824.000n 0.588594 3825.000n 0.587077 3826.000n 0.585569 3827.000n 0.584072
+ 3828.000n 0.582585 3829.000n 0.581109 3830.000n 0.579644 3831.000n 0.578189 3832.000n 0.576745 3833.000n 0.575312 3834.000n 0.57389 3835.000n 0.572478
+ 3836.000n 0.571078 3837.000n 0.569688 3838.000n 0.56831 3839.000n 0.566942 3840.000n 0.565586 3841.000n 0.564241 3842.000n 0.562908 3843.000n 0.561585
+ 3844.000n 0.560275 3845.000n 0.558975 3846.000n 0.557687 3847.000n 0.556411 3848.000n 0.555146 3849.000n 0.553893 3850.000n 0.552651 3851.000n 0.551421
+ 3852.000n 0.550203 3853.000n 0.548997 3854.000n 0.547803 3855.000n 0.54662 3856.000n 0.54545 3857.000n 0.544292 3858.000n 0.543145 3859.000n 0.542011
+ 3860.000n 0.540889 3861.000n 0.539779 3862.000n 0.538682 3863.000n 0.537597 3864.000n 0.536524 3865.000n 0.535463 3866.000n 0.534415 3867.000n 0.533379
+ 3868.000n 0.532356 3869.000n 0.531346 3870.000n 0.530347 3871.000n 0.529362 3872.000n 0.528389 3873.000n 0.527429 3874.000n 0.526482 3875.000n 0.525547
+ 3876.000n 0.524625 3877.000n 0.523717 3878.000n 0.52282 3879.000n 0.521937 3880.000n 0.521067 3881.000n 0.52021 3882.000n 0.519366 3883.000n 0.518535
+ 3884.000n 0.517717 3885.000n 0.516912 3886.000n 0.51612 3887.000n 0.515341 3888.000n 0.514576 3889.000n 0.513824 3890.000n 0.513085 3891.000n 0.512359
+ 3892.000n 0.511647 3893.000n 0.510948 3894.000n 0.510263 3895.000n 0.509591 3896.000n 0.508932 3897.000n 0.508287 3898.000n 0.507655 3899.000n 0.507037
+ 3900.000n 0.506433 3901.000n 0.505841 3902.000n 0.505264 3903.000n 0.5047 3904.000n 0.50415 3905.000n 0.503613 3906.000n 0.50309 3907.000n 0.502581
+ 3908.000n 0.502086 3909.000n 0.501604 3910.000n 0.501136 3911.000n 0.500682 3912.000n 0.500241 3913.000n 0.499815 3914.000n 0.499402 3915.000n 0.499003
+ 3916.000n 0.498618 3917.000n 0.498246 3918.000n 0.497889 3919.000n 0.497546 3920.000n 0.497216 3921.000n 0.496901 3922.000n 0.496599 3923.000n 0.496311
+ 3924.000n 0.496037 3925.000n 0.495778 3926.000n 0.495532 3927.000n 0.4953 3928.000n 0.495082 3929.000n 0.494878 3930.000n 0.494689 3931.000n 0.494513
+ 3932.000n 0.494351 3933.000n 0.494203 3934.000n 0.49407 3935.000n 0.49395 3936.000n 0.493845 3937.000n 0.493753 3938.000n 0.493676 3939.000n 0.493613
+ 3940.000n 0.493563 3941.000n 0.493528 3942.000n 0.493507 3943.000n 0.4935 3944.000n 0.493507 3945.000n 0.493528 3946.000n 0.493563 3947.000n 0.493613
+ 3948.000n 0.493676 3949.000n 0.493753 3950.000n 0.493845 3951.000n 0.49395 3952.000n 0.49407 3953.000n 0.494203 3954.000n 0.494351 3955.000n 0.494513
+ 3956.000n 0.494689 3957.000n 0.494878 3958.000n 0.495082 3959.000n 0.4953 3960.000n 0.495532 3961.000n 0.495778 3962.000n 0.496037 3963.000n 0.496311
+ 3964.000n 0.496599 3965.000n 0.496901 3966.000n 0.497216 3967.000n 0.497546 3968.000n 0.497889 3969.000n 0.498246 3970.000n 0.498618 3971.000n 0.499003
+ 3972.000n 0.499402 3973.000n 0.499815 3974.000n 0.500241 3975.000n 0.500682 3976.000n 0.501136 3977.000n 0.501604 3978.000n 0.502086 3979.000n 0.502581
+ 3980.000n 0.50309 3981.000n 0.503613 3982.000n 0.50415 3983.000n 0.5047 3984.000n 0.505264 3985.000n 0.505841 3986.000n 0.506433 3987.000n 0.507037
+ 3988.000n 0.507655 3989.000n 0.508287 3990.000n 0.508932 3991.000n 0.509591 3992.000n 0.510263 3993.000n 0.510948 3994.000n 0.511647 3995.000n 0.512359
+ 3996.000n 0.513085 3997.000n 0.513824 3998.000n 0.514576 3999.000n 0.515341 4000.000n 0.51612 4001.000n 0.516912 4002.000n 0.517717 4003.000n 0.518535
+ 4004.000n 0.519366 4005.000n 0.52021 4006.000n 0.521067 4007.000n 0.521937 4008.000n 0.52282 4009.000n 0.523717 4010.000n 0.524625 4011.000n 0.525547
+ 4012.000n 0.526482 4013.000n 0.527429 4014.000n 0.528389 4015.000n 0.529362 4016.000n 0.530347 4017.000n 0.531346 4018.000n 0.532356 4019.000n 0.533379
+ 4020.000n 0.534415 4021.000n 0.535463 4022.000n 0.536524 4023.000n 0.537597 4024.000n 0.538682 4025.000n 0.539779 4026.000n 0.540889 4027.000n 0.542011
+ 4028.000n 0.543145 4029.000n 0.544292 4030.000n 0.54545 4031.000n 0.54662 4032.000n 0.547803 4033.000n 0.548997 4034.000n 0.550203 4035.000n 0.551421
+ 4036.000n 0.552651 4037.000n 0.553893 4038.000n 0.555146 4039.000n 0.556411 4040.000n 0.557687 4041.000n 0.558975 4042.000n 0.560275 4043.000n 0.561585
+ 4044.000n 0.562908 4045.000n 0.564241 4046.000n 0.565586 4047.000n 0.566942 4048.000n 0.56831 4049.000n 0.569688 4050.000n 0.571078 4051.000n 0.572478
+ 4052.000n 0.57389 4053.000n 0.575312 4054.000n 0.576745 4055.000n 0.578189 4056.000n 0.579644 4057.000n 0.581109 4058.000n 0.582585 4059.000n 0.584072
+ 4060.000n 0.585569 4061.000n 0.587077 4062.000n 0.588594 4063.000n 0.590123 4064.000n 0.591661 4065.000n 0.59321 4066.000n 0.594769 4067.000n 0.596338
+ 4068.000n 0.597916 4069.000n 0.599505 4070.000n 0.601104 4071.000n 0.602713 4072.000n 0.604331 4073.000n 0.605959 4074.000n 0.607597 4075.000n 0.609244
+ 4076.000n 0.610901 4077.000n 0.612567 4078.000n 0.614242 4079.000n 0.615927 4080.000n 0.617621 4081.000n 0.619325 4082.000n 0.621037 4083.000n 0.622758
+ 4084.000n 0.624489 4085.000n 0.626228 4086.000n 0.627976 4087.000n 0.629733 4088.000n 0.631499 4089.000n 0.633273 4090.000n 0.635056 4091.000n 0.636847
+ 4092.000n 0.638647 4093.000n 0.640455 4094.000n 0.642271 4095.000n 0.644095 4096.000n 0.645928 4097.000n 0.647769 4098.000n 0.649617 4099.000n 0.651474
+ 4100.000n 0.653338 4101.000n 0.65521 4102.000n 0.65709 4103.000n 0.658978 4104.000n 0.660873 4105.000n 0.662775 4106.000n 0.664685 4107.000n 0.666602
+ 4108.000n 0.668527 4109.000n 0.670458 4110.000n 0.672397 4111.000n 0.674343 4112.000n 0.676295 4113.000n 0.678255 4114.000n 0.680221 4115.000n 0.682194
+ 4116.000n 0.684174 4117.000n 0.68616 4118.000n 0.688152 4119.000n 0.690151 4120.000n 0.692157 4121.000n 0.694168 4122.000n 0.696186 4123.000n 0.69821
+ 4124.000n 0.700239 4125.000n 0.702275 4126.000n 0.704317 4127.000n 0.706364 4128.000n 0.708417 4129.000n 0.710475 4130.000n 0.712539 4131.000n 0.714609
+ 4132.000n 0.716684 4133.000n 0.718764 4134.000n 0.720849 4135.000n 0.722939 4136.000n 0.725035 4137.000n 0.727135 4138.000n 0.72924 4139.000n 0.73135
+ 4140.000n 0.733464 4141.000n 0.735584 4142.000n 0.737707 4143.000n 0.739835 4144.000n 0.741968 4145.000n 0.744105 4146.000n 0.746246 4147.000n 0.748391
+ 4148.000n 0.75054 4149.000n 0.752693 4150.000n 0.754849 4151.000n 0.75701 4152.000n 0.759174 4153.000n 0.761342 4154.000n 0.763513 4155.000n 0.765688
+ 4156.000n 0.767866 4157.000n 0.770047 4158.000n 0.772232 4159.000n 0.774419 4160.000n 0.77661 4161.000n 0.778803 4162.000n 0.781 4163.000n 0.783199
+ 4164.000n 0.7854 4165.000n 0.787604 4166.000n 0.789811 4167.000n 0.79202 4168.000n 0.794231 4169.000n 0.796445 4170.000n 0.79866 4171.000n 0.800878
+ 4172.000n 0.803097 4173.000n 0.805319 4174.000n 0.807542 4175.000n 0.809767 4176.000n 0.811993 4177.000n 0.814221 4178.000n 0.81645 4179.000n 0.818681
+ 4180.000n 0.820913 4181.000n 0.823146 4182.000n 0.82538 4183.000n 0.827615 4184.000n 0.829851 4185.000n 0.832088 4186.000n 0.834325 4187.000n 0.836563
+ 4188.000n 0.838802 4189.000n 0.841041 4190.000n 0.843281 4191.000n 0.84552 4192.000n 0.84776 4193.000n 0.85 4194.000n 0.85224 4195.000n 0.85448
+ 4196.000n 0.856719 4197.000n 0.858959 4198.000n 0.861198 4199.000n 0.863437 4200.000n 0.865675 4201.000n 0.867912 4202.000n 0.870149 4203.000n 0.872385
+ 4204.000n 0.87462 4205.000n 0.876854 4206.000n 0.879087 4207.000n 0.881319 4208.000n 0.88355 4209.000n 0.885779 4210.000n 0.888007 4211.000n 0.890233
+ 4212.000n 0.892458 4213.000n 0.894681 4214.000n 0.896903 4215.000n 0.899122 4216.000n 0.90134 4217.000n 0.903555 4218.000n 0.905769 4219.000n 0.90798
+ 4220.000n 0.910189 4221.000n 0.912396 4222.000n 0.9146 4223.000n 0.916801 4224.000n 0.919 4225.000n 0.921197 4226.000n 0.92339 4227.000n 0.925581
+ 4228.000n 0.927768 4229.000n 0.929953 4230.000n 0.932134 4231.000n 0.934312 4232.000n 0.936487 4233.000n 0.938658 4234.000n 0.940826 4235.000n 0.94299
+ 4236.000n 0.945151 4237.000n 0.947307 4238.000n 0.94946 4239.000n 0.951609 4240.000n 0.953754 4241.000n 0.955895 4242.000n 0.958032 4243.000n 0.960165
+ 4244.000n 0.962293 4245.000n 0.964416 4246.000n 0.966536 4247.000n 0.96865 4248.000n 0.97076 4249.000n 0.972865 4250.000n 0.974965 4251.000n 0.977061
+ 4252.000n 0.979151 4253.000n 0.981236 4254.000n 0.983316 4255.000n 0.985391 4256.000n 0.987461 4257.000n 0.989525 4258.000n 0.991583 4259.000n 0.993636
+ 4260.000n 0.995683 4261.000n 0.997725 4262.000n 0.999761 4263.000n 1.00179 4264.000n 1.00381 4265.000n 1.00583 4266.000n 1.00784 4267.000n 1.00985
+ 4268.000n 1.01185 4269.000n 1.01384 4270.000n 1.01583 4271.000n 1.01781 4272.000n 1.01978 4273.000n 1.02175 4274.000n 1.0237 4275.000n 1.02566
+ 4276.000n 1.0276 4277.000n 1.02954 4278.000n 1.03147 4279.000n 1.0334 4280.000n 1.03531 4281.000n 1.03722 4282.000n 1.03913 4283.000n 1.04102
+ 4284.000n 1.04291 4285.000n 1.04479 4286.000n 1.04666 4287.000n 1.04853 4288.000n 1.05038 4289.000n 1.05223 4290.000n 1.05407 4291.000n 1.0559
+ 4292.000n 1.05773 4293.000n 1.05955 4294.000n 1.06135 4295.000n 1.06315 4296.000n 1.06494 4297.000n 1.06673 4298.000n 1.0685 4299.000n 1.07027
+ 4300.000n 1.07202 4301.000n 1.07377 4302.000n 1.07551 4303.000n 1.07724 4304.000n 1.07896 4305.000n 1.08068 4306.000n 1.08238 4307.000n 1.08407
+ 4308.000n 1.08576 4309.000n 1.08743 4310.000n 1.0891 4311.000n 1.09076 4312.000n 1.0924 4313.000n 1.09404 4314.000n 1.09567 4315.000n 1.09729
+ 4316.000n 1.0989 4317.000n 1.10049 4318.000n 1.10208 4319.000n 1.10366 4320.000n 1.10523 4321.000n 1.10679 4322.000n 1.10834 4323.000n 1.10988
+ 4324.000n 1.11141 4325.000n 1.11292 4326.000n 1.11443 4327.000n 1.11593 4328.000n 1.11741 4329.000n 1.11889 4330.000n 1.12036 4331.000n 1.12181
+ 4332.000n 1.12325 4333.000n 1.12469 4334.000n 1.12611 4335.000n 1.12752 4336.000n 1.12892 4337.000n 1.13031 4338.000n 1.13169 4339.000n 1.13306
+ 4340.000n 1.13441 4341.000n 1.13576 4342.000n 1.13709 4343.000n 1.13841 4344.000n 1.13973 4345.000n 1.14102 4346.000n 1.14231 4347.000n 1.14359
+ 4348.000n 1.14485 4349.000n 1.14611 4350.000n 1.14735 4351.000n 1.14858 4352.000n 1.1498 4353.000n 1.151 4354.000n 1.1522 4355.000n 1.15338
+ 4356.000n 1.15455 4357.000n 1.15571 4358.000n 1.15685 4359.000n 1.15799 4360.000n 1.15911 4361.000n 1.16022 4362.000n 1.16132 4363.000n 1.1624
+ 4364.000n 1.16348 4365.000n 1.16454 4366.000n 1.16558 4367.000n 1.16662 4368.000n 1.16764 4369.000n 1.16865 4370.000n 1.16965 4371.000n 1.17064
+ 4372.000n 1.17161 4373.000n 1.17257 4374.000n 1.17352 4375.000n 1.17445 4376.000n 1.17537 4377.000n 1.17628 4378.000n 1.17718 4379.000n 1.17806
+ 4380.000n 1.17893 4381.000n 1.17979 4382.000n 1.18063 4383.000n 1.18147 4384.000n 1.18228 4385.000n 1.18309 4386.000n 1.18388 4387.000n 1.18466
+ 4388.000n 1.18542 4389.000n 1.18618 4390.000n 1.18691 4391.000n 1.18764 4392.000n 1.18835 4393.000n 1.18905 4394.000n 1.18974 4395.000n 1.19041
+ 4396.000n 1.19107 4397.000n 1.19171 4398.000n 1.19234 4399.000n 1.19296 4400.000n 1.19357 4401.000n 1.19416 4402.000n 1.19474 4403.000n 1.1953
+ 4404.000n 1.19585 4405.000n 1.19639 4406.000n 1.19691 4407.000n 1.19742 4408.000n 1.19791 4409.000n 1.1984 4410.000n 1.19886 4411.000n 1.19932
+ 4412.000n 1.19976 4413.000n 1.20019 4414.000n 1.2006 4415.000n 1.201 4416.000n 1.20138 4417.000n 1.20175 4418.000n 1.20211 4419.000n 1.20245
+ 4420.000n 1.20278 4421.000n 1.2031 4422.000n 1.2034 4423.000n 1.20369 4424.000n 1.20396 4425.000n 1.20422 4426.000n 1.20447 4427.000n 1.2047
+ 4428.000n 1.20492 4429.000n 1.20512 4430.000n 1.20531 4431.000n 1.20549 4432.000n 1.20565 4433.000n 1.2058 4434.000n 1.20593 4435.000n 1.20605
+ 4436.000n 1.20616 4437.000n 1.20625 4438.000n 1.20632 4439.000n 1.20639 4440.000n 1.20644 4441.000n 1.20647 4442.000n 1.20649 4443.000n 1.2065
+ 4444.000n 1.20649 4445.000n 1.20647 4446.000n 1.20644 4447.000n 1.20639 4448.000n 1.20632 4449.000n 1.20625 4450.000n 1.20616 4451.000n 1.20605
+ 4452.000n 1.20593 4453.000n 1.2058 4454.000n 1.20565 4455.000n 1.20549 4456.000n 1.20531 4457.000n 1.20512 4458.000n 1.20492 4459.000n 1.2047
+ 4460.000n 1.20447 4461.000n 1.20422 4462.000n 1.20396 4463.000n 1.20369 4464.000n 1.2034 4465.000n 1.2031 4466.000n 1.20278 4467.000n 1.20245
+ 4468.000n 1.20211 4469.000n 1.20175 4470.000n 1.20138 4471.000n 1.201 4472.000n 1.2006 4473.000n 1.20019 4474.000n 1.19976 4475.000n 1.19932
+ 4476.000n 1.19886 4477.000n 1.1984 4478.000n 1.19791 4479.000n 1.19742 4480.000n 1.19691 4481.000n 1.19639 4482.000n 1.19585 4483.000n 1.1953
+ 4484.000n 1.19474 4485.000n 1.19416 4486.000n 1.19357 4487.000n 1.19296 4488.000n 1.19234 4489.000n 1.19171 4490.000n 1.19107 4491.000n 1.19041
+ 4492.000n 1.18974 4493.000n 1.18905 4494.000n 1.18835 4495.000n 1.18764 4496.000n 1.18691 4497.000n 1.18618 4498.000n 1.18542 4499.000n 1.18466
+ 4500.000n 1.18388 4501.000n 1.18309 4502.000n 1.18228 4503.000n 1.18147 4504.000n 1.18063 4505.000n 1.17979 4506.000n 1.17893 4507.000n 1.17806
+ 4508.000n 1.17718 4509.000n 1.17628 4510.000n 1.17537 4511.000n 1.17445 4512.000n 1.17352 4513.000n 1.17257 4514.000n 1.17161 4515.000n 1.17064
+ 4516.000n 1.16965 4517.000n 1.16865 4518.000n 1.16764 4519.000n 1.16662 4520.000n 1.16558 4521.000n 1.16454 4522.000n 1.16348 4523.000n 1.1624
+ 4524.000n 1.16132 4525.000n 1.16022 4526.000n 1.15911 4527.000n 1.15799 4528.000n 1.15685 4529.000n 1.15571 4530.000n 1.15455 4531.000n 1.15338
+ 4532.000n 1.1522 4533.000n 1.151 4534.000n 1.1498 4535.000n 1.14858 4536.000n 1.14735 4537.000n 1.14611 4538.000n 1.14485 4539.000n 1.14359
+ 4540.000n 1.14231 4541.000n 1.14102 4542.000n 1.13973 4543.000n 1.13841 4544.000n 1.13709 4545.000n 1.13576 4546.000n 1.13441 4547.000n 1.13306
+ 4548.000n 1.13169 4549.000n 1.13031 4550.000n 1.12892 4551.000n 1.12752 4552.000n 1.12611 4553.000n 1.12469 4554.000n 1.12325 4555.000n 1.12181
+ 4556.000n 1.12036 4557.000n 1.11889 4558.000n 1.11741 4559.000n 1.11593 4560.000n 1.11443 4561.000n 1.11292 4562.000n 1.11141 4563.000n 1.10988
+ 4564.000n 1.10834 4565.000n 1.10679 4566.000n 1.10523 4567.000n 1.10366 4568.000n 1.10208 4569.000n 1.10049 4570.000n 1.0989 4571.000n 1.09729
+ 4572.000n 1.09567 4573.000n 1.09404 4574.000n 1.0924 4575.000n 1.09076 4576.000n 1.0891 4577.000n 1.08743 4578.000n 1.08576 4579.000n 1.08407
+ 4580.000n 1.08238 4581.000n 1.08068 4582.000n 1.07896 4583.000n 1.07724 4584.000n 1.07551 4585.000n 1.07377 4586.000n 1.07202 4587.000n 1.07027
+ 4588.000n 1.0685 4589.000n 1.06673 4590.000n 1.06494 4591.000n 1.06315 4592.000n 1.06135 4593.000n 1.05955 4594.000n 1.05773 4595.000n 1.0559
+ 4596.000n 1.05407 4597.000n 1.05223 4598.000n 1.05038 4599.000n 1.04853 4600.000n 1.04666 4601.000n 1.04479 4602.000n 1.04291)
* end generated stimulus

xstage vdd 0 phi1 phi1e phi2 rst_n vinp vinn vcmi vcm vrefp vrefn vresp vresn code0 code1 code2 stage
xload vddload 0 vresp vresn phi2e vrefp vrefn vcm dsel botp botn topp topn next_stage

* KLU takes about 30% off the whole stage's transient against Sparse
.options klu

.control
save v(vinp) v(vinn) v(vrefp) v(vrefn) v(vresp) v(vresn) v(botp) v(botn) v(topp) v(topn)
+ v(code0) v(code1) v(code2) v(xstage.clkc) v(vddsrc) v(refpsrc) v(refnsrc) v(vcmsrc) v(vcmisrc)
+ i(vsup) i(vrefp_src) i(vrefn_src) i(vcm_src) i(vcmi_src)
tran 0.1n 4.6u 0 0.5n
let vin_pins = v(vinp) - v(vinn)
let vref_pins = v(vrefp) - v(vrefn)
let vres = v(vresp) - v(vresn)
let bottoms = v(botp) - v(botn)
let tops = v(topp) - v(topn)
let warmup = 2
let statics = 16
let tones = 5
let period = 200e-9
let vhalf = vecmax(v(vddsrc))/2
echo "" > conversions.txt
let j = warmup
while j < warmup + statics + tones
  let t0 = j*period
  let tsample = t0 + 93e-9
  let tcode = t0 + 190e-9
  let tlive = t0 + 193e-9
  let theld = t0 + 193.6e-9
  let tfrom = t0 + 92.5e-9
  let tto = t0 + 99e-9
  meas tran vin find vin_pins at=$&tsample
  meas tran vref find vref_pins at=$&tsample
  meas tran tclock when v(xstage.clkc)=$&vhalf rise=1 from=$&tfrom to=$&tto
  meas tran vcompare find vin_pins at=$&tclock
  meas tran b0 find v(code0) at=$&tcode
  meas tran b1 find v(code1) at=$&tcode
  meas tran b2 find v(code2) at=$&tcode
  meas tran live find vres at=$&tlive
  meas tran bottom find bottoms at=$&theld
  meas tran top find tops at=$&theld
  let held = bottom - top
  if j < warmup + statics
    echo "static $&j $&vin $&vref $&b0 $&b1 $&b2 $&held $&live $&vcompare" >> conversions.txt
  else
    echo "tone $&j $&vin $&vref $&b0 $&b1 $&b2 $&held $&live $&vcompare" >> conversions.txt
  end
  let j = j + 1
end

* power from every supply, reference and common-mode source over the judged conversions
let delivered = -(v(vddsrc)*i(vsup) + v(refpsrc)*i(vrefp_src) + v(refnsrc)*i(vrefn_src) + v(vcmsrc)*i(vcm_src) + v(vcmisrc)*i(vcmi_src))
let tbegin = warmup*period
let tend = (warmup + statics)*period
meas tran power avg delivered from=$&tbegin to=$&tend
let power_mw = power*1e3
echo "power_mw $&power_mw" > post.txt
.endc
.end
